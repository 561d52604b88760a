Column read: bitline split and sense output for a stored one and a stored zero

* SUPPLIES
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
VBENCH VB 0 {vdd}

* COLUMN
XDUT 0 0 0 0 0 WL5 0 0 0 0 WL10 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD WLB5 VDD VDD VDD VDD WLB10 VDD VDD VDD VDD VDD
+ PRE_N WEN D RREF SAE SLP SLP_N Q VDD VDDA 0 column

* DRIVERS
* Row 5 holds a one and row 10 a zero. Each read opens at 2 and 7 ns: precharge off, the row's WLB
* low, then WL and the read reference, and SAE 0.3 ns after WL.
VSPRE PRE_S 0 PWL(0 0 2n 0 2.05n {vdd} 4.4n {vdd} 4.45n 0 7n 0 7.05n {vdd} 9.4n {vdd} 9.45n 0)
VSREF REF_S 0 PWL(0 0 2.3n 0 2.35n {vdd} 4n {vdd} 4.05n 0 7.3n 0 7.35n {vdd} 9n {vdd} 9.05n 0)
VSSAE SAE_S 0 PWL(0 0 2.6n 0 2.65n {vdd} 4.3n {vdd} 4.35n 0 7.6n 0 7.65n {vdd} 9.3n {vdd} 9.35n 0)
VSWL5 WL5_S 0 PWL(0 0 2.3n 0 2.35n {vdd} 4n {vdd} 4.05n 0)
VSWLB5 WLB5_S 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 4.1n 0 4.15n {vdd})
VSWL10 WL10_S 0 PWL(0 0 7.3n 0 7.35n {vdd} 9n {vdd} 9.05n 0)
VSWLB10 WLB10_S 0 PWL(0 {vdd} 7.1n {vdd} 7.15n 0 9.1n 0 9.15n {vdd})
VSHIGH HIGH_S 0 {vdd}
XHPRE PRE_N PRE_S VB 0 sg13g2_buf_4
XHREF RREF REF_S VB 0 sg13g2_buf_4
XHSAE SAE SAE_S VB 0 sg13g2_buf_4
XHWL5 WL5 WL5_S VB 0 sg13g2_buf_4
XHWLB5 WLB5 WLB5_S VB 0 sg13g2_buf_4
XHWL10 WL10 WL10_S VB 0 sg13g2_buf_4
XHWLB10 WLB10 WLB10_S VB 0 sg13g2_buf_4
XHWEN WEN 0 VB 0 sg13g2_buf_1
XHD D 0 VB 0 sg13g2_buf_1
XHSLP SLP 0 VB 0 sg13g2_buf_1
XHSLPN SLP_N HIGH_S VB 0 sg13g2_buf_1

* OUTPUT LOAD: A KIT BUFFER AND ITS WIRE
XLOAD QOUT Q VB 0 sg13g2_buf_1
CQ Q 0 5f

* STORED DATA
* The output latch starts low, so the first read must set it and the second must clear it.
.ic v(xdut.xc0.q)={0*vdd} v(xdut.xc0.qb)={1*vdd}
.ic v(xdut.xc1.q)={1*vdd} v(xdut.xc1.qb)={0*vdd}
.ic v(xdut.xc2.q)={0*vdd} v(xdut.xc2.qb)={1*vdd}
.ic v(xdut.xc3.q)={1*vdd} v(xdut.xc3.qb)={0*vdd}
.ic v(xdut.xc4.q)={0*vdd} v(xdut.xc4.qb)={1*vdd}
.ic v(xdut.xc5.q)={1*vdd} v(xdut.xc5.qb)={0*vdd}
.ic v(xdut.xc6.q)={0*vdd} v(xdut.xc6.qb)={1*vdd}
.ic v(xdut.xc7.q)={1*vdd} v(xdut.xc7.qb)={0*vdd}
.ic v(xdut.xc8.q)={0*vdd} v(xdut.xc8.qb)={1*vdd}
.ic v(xdut.xc9.q)={1*vdd} v(xdut.xc9.qb)={0*vdd}
.ic v(xdut.xc10.q)={0*vdd} v(xdut.xc10.qb)={1*vdd}
.ic v(xdut.xc11.q)={1*vdd} v(xdut.xc11.qb)={0*vdd}
.ic v(xdut.xc12.q)={0*vdd} v(xdut.xc12.qb)={1*vdd}
.ic v(xdut.xc13.q)={1*vdd} v(xdut.xc13.qb)={0*vdd}
.ic v(xdut.xc14.q)={0*vdd} v(xdut.xc14.qb)={1*vdd}
.ic v(xdut.xc15.q)={1*vdd} v(xdut.xc15.qb)={0*vdd}
.ic v(xdut.xsa.latch)=0 v(xdut.xsa.latch_n)={vdd}

.control
tran 5p 10n
let half = v(vdd)[0] / 2

* SPLIT 0.25 NS AFTER WL, POSITIVE WHEN IT FAVOURS THE STORED VALUE
meas tran wl_one when v(wl5)=$&half rise=1
meas tran wl_zero when v(wl10)=$&half rise=1
let at_one = wl_one + 0.25n
let at_zero = wl_zero + 0.25n
meas tran bl_one find v(xdut.bl) at=$&at_one
meas tran blb_one find v(xdut.blb) at=$&at_one
meas tran bl_zero find v(xdut.bl) at=$&at_zero
meas tran blb_zero find v(xdut.blb) at=$&at_zero
let split_one = bl_one - blb_one
let split_zero = blb_zero - bl_zero
let split_mv = 500 * (split_one + split_zero - abs(split_one - split_zero))

* SENSE ENABLE TO OUTPUT
meas tran delay_one trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran delay_zero trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1
let sae_to_q_ps = 0.5e12 * (delay_one + delay_zero + abs(delay_one - delay_zero))

* OUTPUT AFTER EACH READ
meas tran q_one find v(q) at=4.2n
meas tran q_zero find v(q) at=9.2n
let errors = (q_one lt half) + (q_zero gt half)

echo "split_mv = $&split_mv"
echo "sae_to_q_ps = $&sae_to_q_ps"
echo "errors = $&errors"
.endc

.save v(vdd) v(wl5) v(wl10) v(sae) v(q) v(xdut.bl) v(xdut.blb)
.end
