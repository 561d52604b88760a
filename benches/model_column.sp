Standby and awake current of one column at its operating point, all zeros

.include @HEADER@
.include @NETLIST@

* SUPPLIES
VVDD VDD 0 @VDD@
VVDDA VDDA 0 @VDD@
VWLB WLB 0 @VDD@                                $ NI gates, apart so their current is counted
VSLP SLP 0 @SLP@
VSLPN SLP_N 0 @SLP_N@

* COLUMN
XCOL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB
+ 0 0 0 0 0 SLP SLP_N Q VDD VDDA 0 column
.nodeset v(xcol.xsa_latch)=0 v(xcol.xsa_latch_n)=@VDD@

* DATA TAPS
* The taps hold every cell at zero while the first point converges and then fade over 16 decades
* in a DC sweep of FADE, whose last point is the operating point. They pull to the column's own
* rails, because taps to VDD and 0 can put a column of zeros on its metastable solution.
VFADE FADE 0 0
BTAPG TAPG 0 V = 1e-2 * pow(10, -v(fade))     $ tap conductance in siemens
BT0Q xcol.xc0_q 0 I = v(tapg) * (v(xcol.xc0_q) - v(xcol.vssc))
BT0B xcol.xc0_qb 0 I = v(tapg) * (v(xcol.xc0_qb) - v(xcol.vddc))
BT1Q xcol.xc1_q 0 I = v(tapg) * (v(xcol.xc1_q) - v(xcol.vssc))
BT1B xcol.xc1_qb 0 I = v(tapg) * (v(xcol.xc1_qb) - v(xcol.vddc))
BT2Q xcol.xc2_q 0 I = v(tapg) * (v(xcol.xc2_q) - v(xcol.vssc))
BT2B xcol.xc2_qb 0 I = v(tapg) * (v(xcol.xc2_qb) - v(xcol.vddc))
BT3Q xcol.xc3_q 0 I = v(tapg) * (v(xcol.xc3_q) - v(xcol.vssc))
BT3B xcol.xc3_qb 0 I = v(tapg) * (v(xcol.xc3_qb) - v(xcol.vddc))
BT4Q xcol.xc4_q 0 I = v(tapg) * (v(xcol.xc4_q) - v(xcol.vssc))
BT4B xcol.xc4_qb 0 I = v(tapg) * (v(xcol.xc4_qb) - v(xcol.vddc))
BT5Q xcol.xc5_q 0 I = v(tapg) * (v(xcol.xc5_q) - v(xcol.vssc))
BT5B xcol.xc5_qb 0 I = v(tapg) * (v(xcol.xc5_qb) - v(xcol.vddc))
BT6Q xcol.xc6_q 0 I = v(tapg) * (v(xcol.xc6_q) - v(xcol.vssc))
BT6B xcol.xc6_qb 0 I = v(tapg) * (v(xcol.xc6_qb) - v(xcol.vddc))
BT7Q xcol.xc7_q 0 I = v(tapg) * (v(xcol.xc7_q) - v(xcol.vssc))
BT7B xcol.xc7_qb 0 I = v(tapg) * (v(xcol.xc7_qb) - v(xcol.vddc))
BT8Q xcol.xc8_q 0 I = v(tapg) * (v(xcol.xc8_q) - v(xcol.vssc))
BT8B xcol.xc8_qb 0 I = v(tapg) * (v(xcol.xc8_qb) - v(xcol.vddc))
BT9Q xcol.xc9_q 0 I = v(tapg) * (v(xcol.xc9_q) - v(xcol.vssc))
BT9B xcol.xc9_qb 0 I = v(tapg) * (v(xcol.xc9_qb) - v(xcol.vddc))
BT10Q xcol.xc10_q 0 I = v(tapg) * (v(xcol.xc10_q) - v(xcol.vssc))
BT10B xcol.xc10_qb 0 I = v(tapg) * (v(xcol.xc10_qb) - v(xcol.vddc))
BT11Q xcol.xc11_q 0 I = v(tapg) * (v(xcol.xc11_q) - v(xcol.vssc))
BT11B xcol.xc11_qb 0 I = v(tapg) * (v(xcol.xc11_qb) - v(xcol.vddc))
BT12Q xcol.xc12_q 0 I = v(tapg) * (v(xcol.xc12_q) - v(xcol.vssc))
BT12B xcol.xc12_qb 0 I = v(tapg) * (v(xcol.xc12_qb) - v(xcol.vddc))
BT13Q xcol.xc13_q 0 I = v(tapg) * (v(xcol.xc13_q) - v(xcol.vssc))
BT13B xcol.xc13_qb 0 I = v(tapg) * (v(xcol.xc13_qb) - v(xcol.vddc))
BT14Q xcol.xc14_q 0 I = v(tapg) * (v(xcol.xc14_q) - v(xcol.vssc))
BT14B xcol.xc14_qb 0 I = v(tapg) * (v(xcol.xc14_qb) - v(xcol.vddc))
BT15Q xcol.xc15_q 0 I = v(tapg) * (v(xcol.xc15_q) - v(xcol.vssc))
BT15B xcol.xc15_qb 0 I = v(tapg) * (v(xcol.xc15_qb) - v(xcol.vddc))

.control
set num_threads=1
dc vfade 0 16 0.5
let point = length(v(xcol.vddc)) - 1
let rail_high = v(xcol.vddc)[point]
let rail_low = v(xcol.vssc)[point]
let vdda_current = -i(vvdda)[point]
let wlb_current = -i(vwlb)[point]
let vdd_current = -i(vvdd)[point]
echo "vddc = $&rail_high"
echo "vssc = $&rail_low"
echo "vdda_current = $&vdda_current"
echo "wlb_current = $&wlb_current"
echo "vdd_current = $&vdd_current"

* EVERY CELL AT ZERO
let ones = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let one = v(xcol.xc{$row}_q)[point] gt v(xcol.xc{$row}_qb)[point]
  let ones = ones + one
end
echo "ones = $&ones"
.endc
.end
