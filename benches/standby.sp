Standby of the whole macro: power-up, reset, sleep entry, clock stopped, rails settled

.include $ROOT/build/logic/sram_ctrl.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/pirstandbyram.spice

.option method=gear reltol=1e-4
.param vdd=1.2
.param vdd_ratio=1                  $ VDD over VDDA, the higher of the two at the corner's supply
.param vdd_logic={vdd*min(1,vdd_ratio)}
.param vdd_array={vdd*min(1,1/vdd_ratio)}

* SUPPLIES
* The macro powers up from 0 V under reset. An operating point at full supply leaves cells and
* latches metastable, and the transient then stops on a timestep too small.
VVDD VDD 0 PWL(0 0 5n {vdd_logic})
VVDDA VDDA 0 PWL(0 0 5n {vdd_array})
VBENCH VB 0 PWL(0 0 5n {vdd_logic})        $ host logic and output loads on VDD
VREFD REFD 0 {vdd_logic}
VREFA REFA 0 {vdd_array}
VREFW REFW 0 {vdd_logic}                   $ NI gates of the reference column, apart so their current is counted

* MACRO
XDUT CLK RST_N IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ SLEEP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDA 0 pirstandbyram

* HOST
* Reset until 12 ns, READY at the falling edge of 20 ns, SLEEP with the rising edge of 30 ns, so READY
* falls at 40 ns (F0) and SLP rises at 60 ns (F1), where CLK stops low. The clock makes only the three
* falling edges that the sequencer needs, and SLEEP moves with a rising edge, because every edge costs
* about 50 time points of the whole macro. SLEEP is sampled on falling edges alone. No access is made,
* so the cells keep their power-up data. CLK starts low, so the data registers' clock gate is open in
* the first operating point and its latch starts from a defined level.
VSCLK CLK_S 0 PWL(0 0 10n 0 10.1n {vdd_logic} 20n {vdd_logic} 20.1n 0 30n 0 30.1n {vdd_logic} 40n {vdd_logic}
+ 40.1n 0 50n 0 50.1n {vdd_logic} 60n {vdd_logic} 60.1n 0)
VSRST RST_N_S 0 PWL(0 0 12n 0 12.1n {vdd_logic})
VSSLEEP SLEEP_S 0 PWL(0 0 30n 0 30.1n {vdd_logic})
VSIDLE IDLE_S 0 0
RHCLK CLK CLK_S 300                        $ source resistance of a kit buffer
RHRST RST_N RST_N_S 2000
RHSLEEP SLEEP SLEEP_S 2000
RHIDLE IDLE IDLE_S 500                     $ CE, WE, A and D held low

* OUTPUT LOADS
XL0 QL0 Q0 VB 0 sg13g2_buf_1
XL1 QL1 Q1 VB 0 sg13g2_buf_1
XL2 QL2 Q2 VB 0 sg13g2_buf_1
XL3 QL3 Q3 VB 0 sg13g2_buf_1
XL4 QL4 Q4 VB 0 sg13g2_buf_1
XL5 QL5 Q5 VB 0 sg13g2_buf_1
XL6 QL6 Q6 VB 0 sg13g2_buf_1
XL7 QL7 Q7 VB 0 sg13g2_buf_1
XL8 QL8 Q8 VB 0 sg13g2_buf_1
XL9 QL9 Q9 VB 0 sg13g2_buf_1
XL10 QL10 Q10 VB 0 sg13g2_buf_1
XL11 QL11 Q11 VB 0 sg13g2_buf_1
XL12 QL12 Q12 VB 0 sg13g2_buf_1
XL13 QL13 Q13 VB 0 sg13g2_buf_1
XL14 QL14 Q14 VB 0 sg13g2_buf_1
XL15 QL15 Q15 VB 0 sg13g2_buf_1
XLREADY READYL READY VB 0 sg13g2_buf_1

* REFERENCE COLUMN
* A column held in standby by bench sources, on supplies of its own. Its operating point is taken
* after the transient, with the data that column 0 holds at the end. SLP sits at VDDA, as the switch
* driver holds it.
XREF
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW REFW
+ 0 0 0 0 0 REFA 0 REFQ REFD REFA 0 column
XLREF REFQL REFQ VB 0 sg13g2_buf_1

* REFERENCE TAPS
* gmin stepping leaves the reference cells metastable. The taps hold the data of row k (BITk at
* 1 V for a one) while the first point converges, then fade over 16 decades in a DC sweep of FADE.
* They pull to the reference column's own VDDC and VSSC, because taps to VDD and 0 can put a column
* on its metastable solution.
VFADE FADE 0 0
BTAPG TAPG 0 V = 1e-2 * pow(10, -v(fade))     $ tap conductance in siemens
VBIT0 BIT0 0 0
VBIT1 BIT1 0 0
VBIT2 BIT2 0 0
VBIT3 BIT3 0 0
VBIT4 BIT4 0 0
VBIT5 BIT5 0 0
VBIT6 BIT6 0 0
VBIT7 BIT7 0 0
VBIT8 BIT8 0 0
VBIT9 BIT9 0 0
VBIT10 BIT10 0 0
VBIT11 BIT11 0 0
VBIT12 BIT12 0 0
VBIT13 BIT13 0 0
VBIT14 BIT14 0 0
VBIT15 BIT15 0 0
BT0Q xref.xc0_q 0 I = v(tapg) * (v(xref.xc0_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit0)))
BT0B xref.xc0_qb 0 I = v(tapg) * (v(xref.xc0_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit0))))
BT1Q xref.xc1_q 0 I = v(tapg) * (v(xref.xc1_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit1)))
BT1B xref.xc1_qb 0 I = v(tapg) * (v(xref.xc1_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit1))))
BT2Q xref.xc2_q 0 I = v(tapg) * (v(xref.xc2_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit2)))
BT2B xref.xc2_qb 0 I = v(tapg) * (v(xref.xc2_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit2))))
BT3Q xref.xc3_q 0 I = v(tapg) * (v(xref.xc3_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit3)))
BT3B xref.xc3_qb 0 I = v(tapg) * (v(xref.xc3_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit3))))
BT4Q xref.xc4_q 0 I = v(tapg) * (v(xref.xc4_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit4)))
BT4B xref.xc4_qb 0 I = v(tapg) * (v(xref.xc4_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit4))))
BT5Q xref.xc5_q 0 I = v(tapg) * (v(xref.xc5_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit5)))
BT5B xref.xc5_qb 0 I = v(tapg) * (v(xref.xc5_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit5))))
BT6Q xref.xc6_q 0 I = v(tapg) * (v(xref.xc6_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit6)))
BT6B xref.xc6_qb 0 I = v(tapg) * (v(xref.xc6_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit6))))
BT7Q xref.xc7_q 0 I = v(tapg) * (v(xref.xc7_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit7)))
BT7B xref.xc7_qb 0 I = v(tapg) * (v(xref.xc7_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit7))))
BT8Q xref.xc8_q 0 I = v(tapg) * (v(xref.xc8_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit8)))
BT8B xref.xc8_qb 0 I = v(tapg) * (v(xref.xc8_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit8))))
BT9Q xref.xc9_q 0 I = v(tapg) * (v(xref.xc9_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit9)))
BT9B xref.xc9_qb 0 I = v(tapg) * (v(xref.xc9_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit9))))
BT10Q xref.xc10_q 0 I = v(tapg) * (v(xref.xc10_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit10)))
BT10B xref.xc10_qb 0 I = v(tapg) * (v(xref.xc10_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit10))))
BT11Q xref.xc11_q 0 I = v(tapg) * (v(xref.xc11_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit11)))
BT11B xref.xc11_qb 0 I = v(tapg) * (v(xref.xc11_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit11))))
BT12Q xref.xc12_q 0 I = v(tapg) * (v(xref.xc12_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit12)))
BT12B xref.xc12_qb 0 I = v(tapg) * (v(xref.xc12_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit12))))
BT13Q xref.xc13_q 0 I = v(tapg) * (v(xref.xc13_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit13)))
BT13B xref.xc13_qb 0 I = v(tapg) * (v(xref.xc13_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit13))))
BT14Q xref.xc14_q 0 I = v(tapg) * (v(xref.xc14_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit14)))
BT14B xref.xc14_qb 0 I = v(tapg) * (v(xref.xc14_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit14))))
BT15Q xref.xc15_q 0 I = v(tapg) * (v(xref.xc15_q) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * v(bit15)))
BT15B xref.xc15_qb 0 I = v(tapg) * (v(xref.xc15_qb) - (v(xref.vssc) + (v(xref.vddc) - v(xref.vssc)) * (1 - v(bit15))))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcol0.vddc) v(xdut.xcol0.vssc) v(xref.vddc) v(xref.vssc) i(vvdda) i(vvdd) i(vrefw)
+ v(xdut.xcol0.xc0_q) v(xdut.xcol0.xc0_qb) v(xdut.xcol0.xc1_q) v(xdut.xcol0.xc1_qb)
+ v(xdut.xcol0.xc2_q) v(xdut.xcol0.xc2_qb) v(xdut.xcol0.xc3_q) v(xdut.xcol0.xc3_qb)
+ v(xdut.xcol0.xc4_q) v(xdut.xcol0.xc4_qb) v(xdut.xcol0.xc5_q) v(xdut.xcol0.xc5_qb)
+ v(xdut.xcol0.xc6_q) v(xdut.xcol0.xc6_qb) v(xdut.xcol0.xc7_q) v(xdut.xcol0.xc7_qb)
+ v(xdut.xcol0.xc8_q) v(xdut.xcol0.xc8_qb) v(xdut.xcol0.xc9_q) v(xdut.xcol0.xc9_qb)
+ v(xdut.xcol0.xc10_q) v(xdut.xcol0.xc10_qb) v(xdut.xcol0.xc11_q) v(xdut.xcol0.xc11_qb)
+ v(xdut.xcol0.xc12_q) v(xdut.xcol0.xc12_qb) v(xdut.xcol0.xc13_q) v(xdut.xcol0.xc13_qb)
+ v(xdut.xcol0.xc14_q) v(xdut.xcol0.xc14_qb) v(xdut.xcol0.xc15_q) v(xdut.xcol0.xc15_qb)
+ v(xref.xc0_q) v(xref.xc0_qb) v(xref.xc1_q) v(xref.xc1_qb)
+ v(xref.xc2_q) v(xref.xc2_qb) v(xref.xc3_q) v(xref.xc3_qb)
+ v(xref.xc4_q) v(xref.xc4_qb) v(xref.xc5_q) v(xref.xc5_qb)
+ v(xref.xc6_q) v(xref.xc6_qb) v(xref.xc7_q) v(xref.xc7_qb)
+ v(xref.xc8_q) v(xref.xc8_qb) v(xref.xc9_q) v(xref.xc9_qb)
+ v(xref.xc10_q) v(xref.xc10_qb) v(xref.xc11_q) v(xref.xc11_qb)
+ v(xref.xc12_q) v(xref.xc12_qb) v(xref.xc13_q) v(xref.xc13_qb)
+ v(xref.xc14_q) v(xref.xc14_qb) v(xref.xc15_q) v(xref.xc15_qb)

* EVERY CELL OF THE ARRAY
* The leakage is taken on all zeros, the leakiest data at ff_hot, which the power-up leaves. The end
* state of every cell is counted, so other data fails the bench instead of lowering the figure.
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xcol{$column}.xc{$row}_q) v(xdut.xcol{$column}.xc{$row}_qb)
  end
end

* SLEEP ENTRY AND SETTLING
* The 100 us step limit leaves 15 points in the last tenth, where the figures are averaged. It gives
* the figures of a 10 us limit at a third fewer Newton iterations.
tran 50p 15m 0 100u
rusage totiter traniter trantime
let vddc = v(xdut.xcol0.vddc)
let vssc = v(xdut.xcol0.vssc)
let vdda_current = i(vvdda)
let vdd_current = i(vvdd)
wrdata standby.txt vddc vssc vdda_current vdd_current

* COLUMN 0 DATA WHEN CLK STOPS AND AT THE END
let stop = length(time) * mean(time lt 61n)
let last = length(time) - 1
shell rm -f cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xdut.xcol0.xc{$row}_q)[stop]
  let qb = v(xdut.xcol0.xc{$row}_qb)[stop]
  echo "start $row $&q $&qb" >> cells.txt
  let q = v(xdut.xcol0.xc{$row}_q)[last]
  let qb = v(xdut.xcol0.xc{$row}_qb)[last]
  echo "end $row $&q $&qb" >> cells.txt
  alter vbit{$row} dc = q gt qb
end

* ARRAY DATA AT THE END
let ones = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let one = v(xdut.xcol{$column}.xc{$row}_q)[last] gt v(xdut.xcol{$column}.xc{$row}_qb)[last]
    let ones = ones + one
  end
end
echo "ones $&ones" > array.txt

* REFERENCE OPERATING POINT
dc vfade 0 16 0.5
let point = length(v(xref.vddc)) - 1
let vddc = v(xref.vddc)
let vssc = v(xref.vssc)
let wlb_current = i(vrefw)
wrdata reference.txt vddc vssc wlb_current
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xref.xc{$row}_q)[point]
  let qb = v(xref.xc{$row}_qb)[point]
  echo "reference $row $&q $&qb" >> cells.txt
end
rusage totiter
.endc
.end
