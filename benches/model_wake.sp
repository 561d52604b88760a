Wake of one column: the main switches close on rails settled in standby

.include @HEADER@
.include @NETLIST@
.include @STDCELL@

.option method=gear

* SUPPLIES
* The switch driver has a supply of its own, so that its charge is counted apart.
VVDD VDD 0 @VDD@
VVDDA VDDA 0 @VDD@
VDRV VDRV 0 @VDD@                               $ VDDA of the switch driver
VOTHER VOTHER 0 @VDD@                           $ VDDA of the other columns' main PMOS
VWLB WLB 0 @VDD@

* SWITCH DRIVER
* SLPR and SLP_NR stand for the outputs of sram_ctrl, sources behind 2 kohm with 100 ps edges, so the
* level shifter sees real edges. SLPR falls and SLP_NR rises at 2 ns.
VSLPR SLPR_S 0 PWL(0 @VDD@ 2n @VDD@ 2.1n 0)
VSLPNR SLP_NR_S 0 PWL(0 0 2n 0 2.1n @VDD@)
RSLPR SLPR_S SLPR 2k
RSLPNR SLP_NR_S SLP_NR 2k
XSW SLPR SLP_NR SLP SLP_N VDRV 0 switch_driver

* OTHER 15 COLUMNS AND WIRE
* The driver serves 16 columns. The gate charge of the other columns' main PMOS comes from their own
* VDDA, which the energy of this column times 16 already counts, so it is drawn from VOTHER here.
@GATES@
CWSLP SLP 0 15f
CWSLPN SLP_N 0 15f

* COLUMN
XCOL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB
+ 0 0 0 0 0 SLP SLP_N Q VDD VDDA 0 column
XLOAD QL Q VDD 0 sg13g2_buf_1

* STANDBY STATE
* The sense latch is held by .ic with the cells. A nodeset is lost when the first point needs gmin
* stepping, as it does with the switch driver, and the latch then resolves from between the rails and
* draws charge from VDD.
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
+ v(xcol.xsa_latch)=0 v(xcol.xsa_latch_n)=@VDD@

.control
set num_threads=1
tran 20p 40n
meas tran vdda_charge integ i(vvdda) from=0 to=40n
meas tran driver_total integ i(vdrv) from=0 to=40n
* one driver serves 16 columns
let driver_charge = driver_total / 16
echo "driver_charge = $&driver_charge"
meas tran vdd_charge integ i(vvdd) from=0 to=40n
meas tran vddc_end find v(xcol.vddc) at=40n
meas tran vssc_end find v(xcol.vssc) at=40n
let vdda_tail = -i(vvdda)[length(time) - 1]
echo "vdda_tail = $&vdda_tail"
let latch_start = v(xcol.xsa_latch_n)[0] - v(xcol.xsa_latch)[0]
echo "latch_start = $&latch_start"
.endc
.end
