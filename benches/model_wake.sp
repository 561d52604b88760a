Wake of one column: the main switches close on rails settled in standby

.include @HEADER@
.include @NETLIST@
.include @STDCELL@

* SUPPLIES
* The switch drivers have a supply of their own, so that their energy is counted apart.
VVDD VDD 0 @VDD@
VVDDA VDDA 0 @VDD@
VDRV VDRV 0 @VDD@
VWLB WLB 0 @VDD@

* SWITCH DRIVERS
* One sixteenth of the macro's two sg13g2_buf_4, one buf_1 a column; SLP falls at 2 ns.
VWAKE WAKE_S 0 PWL(0 @VDD@ 2n @VDD@ 2.1n 0)
VWAKEN WAKEN_S 0 PWL(0 0 2n 0 2.1n @VDD@)
XSLP SLP WAKE_S VDRV 0 sg13g2_buf_1
XSLPN SLP_N WAKEN_S VDRV 0 sg13g2_buf_1

* COLUMN
XCOL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB
+ 0 0 0 0 0 SLP SLP_N Q VDD VDDA 0 column
XLOAD QL Q VDD 0 sg13g2_buf_1

* STANDBY STATE
.ic v(xcol.vddc)=@VDDC@ v(xcol.vssc)=@VSSC@ v(xcol.bl)=@VDDC@ v(xcol.blb)=@VDDC@
+ v(xcol.xc0_q)=@VSSC@ v(xcol.xc0_qb)=@VDDC@
+ v(xcol.xc1_q)=@VSSC@ v(xcol.xc1_qb)=@VDDC@
+ v(xcol.xc2_q)=@VSSC@ v(xcol.xc2_qb)=@VDDC@
+ v(xcol.xc3_q)=@VSSC@ v(xcol.xc3_qb)=@VDDC@
+ v(xcol.xc4_q)=@VSSC@ v(xcol.xc4_qb)=@VDDC@
+ v(xcol.xc5_q)=@VSSC@ v(xcol.xc5_qb)=@VDDC@
+ v(xcol.xc6_q)=@VSSC@ v(xcol.xc6_qb)=@VDDC@
+ v(xcol.xc7_q)=@VSSC@ v(xcol.xc7_qb)=@VDDC@
+ v(xcol.xc8_q)=@VSSC@ v(xcol.xc8_qb)=@VDDC@
+ v(xcol.xc9_q)=@VSSC@ v(xcol.xc9_qb)=@VDDC@
+ v(xcol.xc10_q)=@VSSC@ v(xcol.xc10_qb)=@VDDC@
+ v(xcol.xc11_q)=@VSSC@ v(xcol.xc11_qb)=@VDDC@
+ v(xcol.xc12_q)=@VSSC@ v(xcol.xc12_qb)=@VDDC@
+ v(xcol.xc13_q)=@VSSC@ v(xcol.xc13_qb)=@VDDC@
+ v(xcol.xc14_q)=@VSSC@ v(xcol.xc14_qb)=@VDDC@
+ v(xcol.xc15_q)=@VSSC@ v(xcol.xc15_qb)=@VDDC@
.nodeset v(xcol.xsa_latch)=0 v(xcol.xsa_latch_n)=@VDD@

.control
set num_threads=1
tran 20p 40n
meas tran vdda_charge integ i(vvdda) from=0 to=40n
meas tran driver_charge integ i(vdrv) from=0 to=40n
meas tran vdd_charge integ i(vvdd) from=0 to=40n
meas tran vddc_end find v(xcol.vddc) at=40n
meas tran vssc_end find v(xcol.vssc) at=40n
let vdda_tail = -i(vvdda)[length(time) - 1]
echo "vdda_tail = $&vdda_tail"
.endc
.end
