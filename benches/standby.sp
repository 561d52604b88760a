Standby of the whole macro: checkerboard write, sleep entry, clock stopped, rails settled

.include $ROOT/build/logic/sram_ctrl.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/pirstandbyram.spice

.option method=gear reltol=1e-4
.param vdd=1.2

* SUPPLIES
* The macro powers up from 0 V under reset. An operating point at full supply leaves the cells and
* latches metastable, and the transient then stops with a timestep too small.
VVDD VDD 0 PWL(0 0 5n {vdd})
VVDDA VDDA 0 PWL(0 0 5n {vdd})
VBENCH VB 0 PWL(0 0 5n {vdd})
VREFD REFD 0 {vdd}
VREFA REFA 0 {vdd}

* MACRO
XDUT CLK RST_N CE WE A0 A1 A2 A3
+ DE DO DE DO DE DO DE DO DE DO DE DO DE DO DE DO
+ SLEEP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDA 0 pirstandbyram

* HOST
* Reset for two cycles, the 16 checkerboard writes in cycles 3 to 18 (even words 0x5555), SLEEP
* from cycle 19, so READY falls at 400 ns (F0) and SLP rises at 420 ns (F1). CLK stops low at 440 ns.
VSCLK CLK_S 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n 22)
VSRST RST_N_S 0 PWL(0 0 42n 0 42.1n {vdd})
VSCE CE_S 0 PWL(0 0 62n 0 62.1n {vdd} 382n {vdd} 382.1n 0)
VSWE WE_S 0 PWL(0 0 62n 0 62.1n {vdd} 382n {vdd} 382.1n 0)
VSA0 A0_S 0 PULSE(0 {vdd} 82n 100p 100p 19.9n 40n 8)
VSA1 A1_S 0 PULSE(0 {vdd} 102n 100p 100p 39.9n 80n 4)
VSA2 A2_S 0 PULSE(0 {vdd} 142n 100p 100p 79.9n 160n 2)
VSA3 A3_S 0 PULSE(0 {vdd} 222n 100p 100p 159.9n 320n 1)
VSDE DE_S 0 PULSE(0 {vdd} 62n 100p 100p 19.9n 40n 8)
VSDO DO_S 0 PULSE(0 {vdd} 82n 100p 100p 19.9n 40n 8)
VSSLEEP SLEEP_S 0 PWL(0 0 382n 0 382.1n {vdd})

XHCLK CLK CLK_S VB 0 sg13g2_buf_8
XHRST RST_N RST_N_S VB 0 sg13g2_buf_1
XHCE CE CE_S VB 0 sg13g2_buf_1
XHWE WE WE_S VB 0 sg13g2_buf_1
XHA0 A0 A0_S VB 0 sg13g2_buf_1
XHA1 A1 A1_S VB 0 sg13g2_buf_1
XHA2 A2 A2_S VB 0 sg13g2_buf_1
XHA3 A3 A3_S VB 0 sg13g2_buf_1
XHDE DE DE_S VB 0 sg13g2_buf_2               $ eight data inputs each
XHDO DO DO_S VB 0 sg13g2_buf_2
XHSLEEP SLEEP SLEEP_S VB 0 sg13g2_buf_1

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
* A column held in standby by bench sources, with the data that column 0 is written. It sits at its
* operating point for the whole run, and the settled macro must reach the same cell voltage.
XREF
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD REFD
+ 0 0 0 0 0 REFD 0 REFQ REFD REFA 0 column
XLREF REFQL REFQ VB 0 sg13g2_buf_1

* REFERENCE TAPS
* gmin stepping leaves the reference cells metastable. Taps hold its data (ones in even rows) while
* the first point converges, then fade over 16 decades in a DC sweep of FADE.
VFADE FADE 0 0
BTAPG TAPG 0 V = 1e-2 * pow(10, -v(fade))     $ tap conductance in siemens
BT0H xref.xc0.q 0 I = v(tapg) * (v(xref.xc0.q) - v(refd))
BT0L xref.xc0.qb 0 I = v(tapg) * v(xref.xc0.qb)
BT1H xref.xc1.qb 0 I = v(tapg) * (v(xref.xc1.qb) - v(refd))
BT1L xref.xc1.q 0 I = v(tapg) * v(xref.xc1.q)
BT2H xref.xc2.q 0 I = v(tapg) * (v(xref.xc2.q) - v(refd))
BT2L xref.xc2.qb 0 I = v(tapg) * v(xref.xc2.qb)
BT3H xref.xc3.qb 0 I = v(tapg) * (v(xref.xc3.qb) - v(refd))
BT3L xref.xc3.q 0 I = v(tapg) * v(xref.xc3.q)
BT4H xref.xc4.q 0 I = v(tapg) * (v(xref.xc4.q) - v(refd))
BT4L xref.xc4.qb 0 I = v(tapg) * v(xref.xc4.qb)
BT5H xref.xc5.qb 0 I = v(tapg) * (v(xref.xc5.qb) - v(refd))
BT5L xref.xc5.q 0 I = v(tapg) * v(xref.xc5.q)
BT6H xref.xc6.q 0 I = v(tapg) * (v(xref.xc6.q) - v(refd))
BT6L xref.xc6.qb 0 I = v(tapg) * v(xref.xc6.qb)
BT7H xref.xc7.qb 0 I = v(tapg) * (v(xref.xc7.qb) - v(refd))
BT7L xref.xc7.q 0 I = v(tapg) * v(xref.xc7.q)
BT8H xref.xc8.q 0 I = v(tapg) * (v(xref.xc8.q) - v(refd))
BT8L xref.xc8.qb 0 I = v(tapg) * v(xref.xc8.qb)
BT9H xref.xc9.qb 0 I = v(tapg) * (v(xref.xc9.qb) - v(refd))
BT9L xref.xc9.q 0 I = v(tapg) * v(xref.xc9.q)
BT10H xref.xc10.q 0 I = v(tapg) * (v(xref.xc10.q) - v(refd))
BT10L xref.xc10.qb 0 I = v(tapg) * v(xref.xc10.qb)
BT11H xref.xc11.qb 0 I = v(tapg) * (v(xref.xc11.qb) - v(refd))
BT11L xref.xc11.q 0 I = v(tapg) * v(xref.xc11.q)
BT12H xref.xc12.q 0 I = v(tapg) * (v(xref.xc12.q) - v(refd))
BT12L xref.xc12.qb 0 I = v(tapg) * v(xref.xc12.qb)
BT13H xref.xc13.qb 0 I = v(tapg) * (v(xref.xc13.qb) - v(refd))
BT13L xref.xc13.q 0 I = v(tapg) * v(xref.xc13.q)
BT14H xref.xc14.q 0 I = v(tapg) * (v(xref.xc14.q) - v(refd))
BT14L xref.xc14.qb 0 I = v(tapg) * v(xref.xc14.qb)
BT15H xref.xc15.qb 0 I = v(tapg) * (v(xref.xc15.qb) - v(refd))
BT15L xref.xc15.q 0 I = v(tapg) * v(xref.xc15.q)

.control
set num_threads=1
save v(xdut.xcol0.vddc) v(xdut.xcol0.vssc) v(xref.vddc) v(xref.vssc) i(vvdda) i(vvdd)
+ v(xdut.xcol0.xc0.q) v(xdut.xcol0.xc0.qb) v(xdut.xcol0.xc1.q) v(xdut.xcol0.xc1.qb)
+ v(xdut.xcol0.xc2.q) v(xdut.xcol0.xc2.qb) v(xdut.xcol0.xc3.q) v(xdut.xcol0.xc3.qb)
+ v(xdut.xcol0.xc4.q) v(xdut.xcol0.xc4.qb) v(xdut.xcol0.xc5.q) v(xdut.xcol0.xc5.qb)
+ v(xdut.xcol0.xc6.q) v(xdut.xcol0.xc6.qb) v(xdut.xcol0.xc7.q) v(xdut.xcol0.xc7.qb)
+ v(xdut.xcol0.xc8.q) v(xdut.xcol0.xc8.qb) v(xdut.xcol0.xc9.q) v(xdut.xcol0.xc9.qb)
+ v(xdut.xcol0.xc10.q) v(xdut.xcol0.xc10.qb) v(xdut.xcol0.xc11.q) v(xdut.xcol0.xc11.qb)
+ v(xdut.xcol0.xc12.q) v(xdut.xcol0.xc12.qb) v(xdut.xcol0.xc13.q) v(xdut.xcol0.xc13.qb)
+ v(xdut.xcol0.xc14.q) v(xdut.xcol0.xc14.qb) v(xdut.xcol0.xc15.q) v(xdut.xcol0.xc15.qb)
+ v(xref.xc0.q) v(xref.xc0.qb) v(xref.xc1.q) v(xref.xc1.qb)
+ v(xref.xc2.q) v(xref.xc2.qb) v(xref.xc3.q) v(xref.xc3.qb)
+ v(xref.xc4.q) v(xref.xc4.qb) v(xref.xc5.q) v(xref.xc5.qb)
+ v(xref.xc6.q) v(xref.xc6.qb) v(xref.xc7.q) v(xref.xc7.qb)
+ v(xref.xc8.q) v(xref.xc8.qb) v(xref.xc9.q) v(xref.xc9.qb)
+ v(xref.xc10.q) v(xref.xc10.qb) v(xref.xc11.q) v(xref.xc11.qb)
+ v(xref.xc12.q) v(xref.xc12.qb) v(xref.xc13.q) v(xref.xc13.qb)
+ v(xref.xc14.q) v(xref.xc14.qb) v(xref.xc15.q) v(xref.xc15.qb)

* REFERENCE OPERATING POINT
set wr_singlescale
set wr_vecnames
dc vfade 0 16 0.5
let point = length(v(xref.vddc)) - 1
let vddc = v(xref.vddc)
let vssc = v(xref.vssc)
wrdata reference.txt vddc vssc
shell rm -f cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xref.xc{$row}.q)[point]
  let qb = v(xref.xc{$row}.qb)[point]
  echo "reference $row $&q $&qb" >> cells.txt
end

* WRITES, SLEEP ENTRY AND SETTLING
tran 50p 15m 0 1u
let vddc = v(xdut.xcol0.vddc)
let vssc = v(xdut.xcol0.vssc)
let vdda_current = i(vvdda)
let vdd_current = i(vvdd)
wrdata standby.txt vddc vssc vdda_current vdd_current
let last = length(time) - 1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xdut.xcol0.xc{$row}.q)[last]
  let qb = v(xdut.xcol0.xc{$row}.qb)[last]
  echo "column0 $row $&q $&qb" >> cells.txt
end
.endc
.end
