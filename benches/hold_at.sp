Hold SNM of one cell at forced rails, VSSC at vlow and VDDC a cell voltage above it

.include $ROOT/cells/column.spice

.param vdd=1.2 vcell=0.4 vlow=0.25

* SUPPLIES
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
VWLB WLB 0 {vdd}                                $ NI gates, apart so their current is counted

* COLUMN IN STANDBY
XCOL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB
+ 0 0 0 0 0 VDDA 0 Q VDD VDDA 0 column

* DATA TAPS
* Every tap reaches a node inside the column by its flattened name, which keeps the cell under test on
* its own devices and mismatch draw. gmin stepping can leave cells metastable, so these taps hold the
* data (ones in odd rows) while the first point converges and then fade over 16 decades in a DC
* sweep of FADE. Its last point is the standby operating point. The taps pull to the column's own
* VDDC and VSSC, because taps to VDD and 0 put a column with all zeros at ff_hot on its metastable
* solution.
VFADE FADE 0 0
BTAPG TAPG 0 V = 1e-2 * pow(10, -v(fade))     $ tap conductance in siemens
BT0H xcol.xc0_qb 0 I = v(tapg) * (v(xcol.xc0_qb) - v(xcol.vddc))
BT0L xcol.xc0_q 0 I = v(tapg) * (v(xcol.xc0_q) - v(xcol.vssc))
BT1H xcol.xc1_q 0 I = v(tapg) * (v(xcol.xc1_q) - v(xcol.vddc))
BT1L xcol.xc1_qb 0 I = v(tapg) * (v(xcol.xc1_qb) - v(xcol.vssc))
BT2H xcol.xc2_qb 0 I = v(tapg) * (v(xcol.xc2_qb) - v(xcol.vddc))
BT2L xcol.xc2_q 0 I = v(tapg) * (v(xcol.xc2_q) - v(xcol.vssc))
BT3H xcol.xc3_q 0 I = v(tapg) * (v(xcol.xc3_q) - v(xcol.vddc))
BT3L xcol.xc3_qb 0 I = v(tapg) * (v(xcol.xc3_qb) - v(xcol.vssc))
BT4H xcol.xc4_qb 0 I = v(tapg) * (v(xcol.xc4_qb) - v(xcol.vddc))
BT4L xcol.xc4_q 0 I = v(tapg) * (v(xcol.xc4_q) - v(xcol.vssc))
BT5H xcol.xc5_q 0 I = v(tapg) * (v(xcol.xc5_q) - v(xcol.vddc))
BT5L xcol.xc5_qb 0 I = v(tapg) * (v(xcol.xc5_qb) - v(xcol.vssc))
BT6H xcol.xc6_qb 0 I = v(tapg) * (v(xcol.xc6_qb) - v(xcol.vddc))
BT6L xcol.xc6_q 0 I = v(tapg) * (v(xcol.xc6_q) - v(xcol.vssc))
BT7H xcol.xc7_q 0 I = v(tapg) * (v(xcol.xc7_q) - v(xcol.vddc))
BT7L xcol.xc7_qb 0 I = v(tapg) * (v(xcol.xc7_qb) - v(xcol.vssc))
BT8H xcol.xc8_qb 0 I = v(tapg) * (v(xcol.xc8_qb) - v(xcol.vddc))
BT8L xcol.xc8_q 0 I = v(tapg) * (v(xcol.xc8_q) - v(xcol.vssc))
BT9H xcol.xc9_q 0 I = v(tapg) * (v(xcol.xc9_q) - v(xcol.vddc))
BT9L xcol.xc9_qb 0 I = v(tapg) * (v(xcol.xc9_qb) - v(xcol.vssc))
BT10H xcol.xc10_qb 0 I = v(tapg) * (v(xcol.xc10_qb) - v(xcol.vddc))
BT10L xcol.xc10_q 0 I = v(tapg) * (v(xcol.xc10_q) - v(xcol.vssc))
BT11H xcol.xc11_q 0 I = v(tapg) * (v(xcol.xc11_q) - v(xcol.vddc))
BT11L xcol.xc11_qb 0 I = v(tapg) * (v(xcol.xc11_qb) - v(xcol.vssc))
BT12H xcol.xc12_qb 0 I = v(tapg) * (v(xcol.xc12_qb) - v(xcol.vddc))
BT12L xcol.xc12_q 0 I = v(tapg) * (v(xcol.xc12_q) - v(xcol.vssc))
BT13H xcol.xc13_q 0 I = v(tapg) * (v(xcol.xc13_q) - v(xcol.vddc))
BT13L xcol.xc13_qb 0 I = v(tapg) * (v(xcol.xc13_qb) - v(xcol.vssc))
BT14H xcol.xc14_qb 0 I = v(tapg) * (v(xcol.xc14_qb) - v(xcol.vddc))
BT14L xcol.xc14_q 0 I = v(tapg) * (v(xcol.xc14_q) - v(xcol.vssc))
BT15H xcol.xc15_q 0 I = v(tapg) * (v(xcol.xc15_q) - v(xcol.vddc))
BT15L xcol.xc15_qb 0 I = v(tapg) * (v(xcol.xc15_qb) - v(xcol.vssc))

* The output latch of the sense amplifier is symmetric and would settle at its metastable point.
.nodeset v(xcol.xsa_latch)=0 v(xcol.xsa_latch_n)={vdd}

* RAIL AND STORAGE NODE TAPS
* The rails are held from the start; the storage taps close (1 mohm) by alter for the butterfly sweeps.
RTAPC xcol.vddc TAPC 1m
VTAPC TAPC 0 {vlow + vcell}
RTAPS xcol.vssc TAPS 1m
VTAPS TAPS 0 {vlow}
RTAPQ xcol.xc3_q TAPQ 1e15
VTAPQ TAPQ 0 0
RTAPQB xcol.xc3_qb TAPQB 1e15
VTAPQB TAPQB 0 0

.control
set num_threads=1

* OPERATING POINT AT THE FORCED RAILS
dc vfade 0 16 0.5
let point = length(v(xcol.vddc)) - 1
let rail_high = v(xcol.vddc)[point]
let rail_low = v(xcol.vssc)[point]
let rail_span = rail_high - rail_low
echo "vddc = $&rail_high"
echo "vssc = $&rail_low"
echo "cell_v = $&rail_span"

* EVERY CELL AT ITS RAILS
shell rm -f rails.txt
echo "rails $&rail_high $&rail_low" >> rails.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xcol.xc{$row}_q)[point]
  let qb = v(xcol.xc{$row}_qb)[point]
  echo "cell $row $&q $&qb" >> rails.txt
end

* RAILS HELD, DATA TAPS FADED
alter vfade dc = 16
let step = rail_span / 400
set low = $&rail_low
set high = $&rail_high
set step = $&step

* LEFT INVERTER, QB FORCED
alter rtapqb = 1m
dc vtapqb $low $high $step
let outl = v(xcol.xc3_q)
set left_plot = $curplot
alter rtapqb = 1e15

* RIGHT INVERTER, Q FORCED
alter rtapq = 1m
dc vtapq $low $high $step
let outl = {$left_plot}.outl
let outr = v(xcol.xc3_qb)
wrdata butterfly.txt outl outr
.endc
.end
