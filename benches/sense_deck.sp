Sense margin of one column read through its own access path

.include @HEADER@
.include @NETLIST@
@COLUMN@
.include @STDCELL@

* The operating point of this circuit never converges by plain Newton iteration, so noopiter goes
* straight to gmin stepping, which saves about 100 iterations in every run.
.option klu noinit noopiter
.param stored=1

* SUPPLIES
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
VBENCH VB 0 {vdd}

* STATIC INPUTS, THROUGH KIT BUFFERS AS FROM THE CONTROL REGISTERS
VSHIGH HIGH_S 0 {vdd}
VSLOW LOW_S 0 0
XHGO GO HIGH_S VB 0 sg13g2_buf_1
XHWE WE_Q LOW_S VB 0 sg13g2_buf_1
XHD D LOW_S VB 0 sg13g2_buf_1
XHSLP SLP LOW_S VB 0 sg13g2_buf_1
XHSLPN SLP_N HIGH_S VB 0 sg13g2_buf_1

* CLOCK
VSCLK CLK_S 0 PWL(0 0 0.3n 0 0.35n {vdd})
XHCLK CLK CLK_S VB 0 sg13g2_buf_8

* ADDRESS OF ROW 5
XHA0 A0 HIGH_S VB 0 sg13g2_buf_1
XHA1 A1 LOW_S VB 0 sg13g2_buf_1
XHA2 A2 HIGH_S VB 0 sg13g2_buf_1
XHA3 A3 LOW_S VB 0 sg13g2_buf_1

* ACCESS PATH
XTIM CLK GO WE_Q PRE_N WLE WWLE WEN RREF SAE ROWEN VDD 0 access_timing
XDEC A0 A1 A2 A3 ROWEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 VDD 0 row_decoder
XWL5 SEL5 WLE WWLE WL5 WWL5 WLB5 VDD 0 wl_driver

* COLUMN
* The drivers of the unselected rows are left out and their outputs are tied to their idle levels.
XCOL 0 0 0 0 0 WL5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 WWL5 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD WLB5 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_N WEN D RREF SAE SLP SLP_N Q VDD VDDA 0 column

* GATE LOAD OF THE OTHER 15 COLUMNS AND ROW DRIVERS
* sense.py writes one kit device for each gate that a leaf cell puts on these nets, with 15 times its
* width and fingers. Source, drain and bulk sit on the rail against which the gate forms a channel,
* which gives the larger capacitance.
@LOADS@

* WIRE ESTIMATES OF THE MACRO
CWL5 WL5 0 12f
CWWL5 WWL5 0 12f
CWLB5 WLB5 0 12f
CPRE_N PRE_N 0 15f
CWEN WEN 0 15f
CRREF RREF 0 15f
CSAE SAE 0 15f
CWLE WLE 0 15f
CWWLE WWLE 0 15f
CROWEN ROWEN 0 15f

* STORED DATA
* Row 5 holds the data under test and every other row its complement, which leaks against the read.
* The output latch starts at the wrong value, so a correct Q proves that the sense amplifier set it.
.ic v(xcol.xc5.q)={stored*vdd} v(xcol.xc5.qb)={(1-stored)*vdd}
.ic v(xcol.xc0.q)={(1-stored)*vdd} v(xcol.xc0.qb)={stored*vdd}
.ic v(xcol.xc1.q)={(1-stored)*vdd} v(xcol.xc1.qb)={stored*vdd}
.ic v(xcol.xc2.q)={(1-stored)*vdd} v(xcol.xc2.qb)={stored*vdd}
.ic v(xcol.xc3.q)={(1-stored)*vdd} v(xcol.xc3.qb)={stored*vdd}
.ic v(xcol.xc4.q)={(1-stored)*vdd} v(xcol.xc4.qb)={stored*vdd}
.ic v(xcol.xc6.q)={(1-stored)*vdd} v(xcol.xc6.qb)={stored*vdd}
.ic v(xcol.xc7.q)={(1-stored)*vdd} v(xcol.xc7.qb)={stored*vdd}
.ic v(xcol.xc8.q)={(1-stored)*vdd} v(xcol.xc8.qb)={stored*vdd}
.ic v(xcol.xc9.q)={(1-stored)*vdd} v(xcol.xc9.qb)={stored*vdd}
.ic v(xcol.xc10.q)={(1-stored)*vdd} v(xcol.xc10.qb)={stored*vdd}
.ic v(xcol.xc11.q)={(1-stored)*vdd} v(xcol.xc11.qb)={stored*vdd}
.ic v(xcol.xc12.q)={(1-stored)*vdd} v(xcol.xc12.qb)={stored*vdd}
.ic v(xcol.xc13.q)={(1-stored)*vdd} v(xcol.xc13.qb)={stored*vdd}
.ic v(xcol.xc14.q)={(1-stored)*vdd} v(xcol.xc14.qb)={stored*vdd}
.ic v(xcol.xc15.q)={(1-stored)*vdd} v(xcol.xc15.qb)={stored*vdd}
.ic v(xcol.xsa.latch)={(1-stored)*vdd} v(xcol.xsa.latch_n)={stored*vdd}

.save v(vdd) v(clk) v(sae) v(xcol.bl) v(xcol.blb) v(q) v(xcol.xsa.set_n) v(xcol.xsa.reset_n)
.end
