Hold SNM of one cell at the standby rails of its own column

.include $ROOT/cells/column.spice

.param vdd=1.2

* SUPPLIES
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* COLUMN IN STANDBY
XCOL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 VDD 0 Q VDD VDDA 0 column

* DATA
.nodeset v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.nodeset v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.nodeset v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.nodeset v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.nodeset v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.nodeset v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.nodeset v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.nodeset v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0

* The output latch of the sense amplifier is symmetric and would settle at its metastable point.
.nodeset v(xcol.xsa.latch)=0 v(xcol.xsa.latch_n)={vdd}

* BENCH TAPS
* The taps reach nodes inside the column by their flattened names, which keeps the cell under test on
* its own devices and mismatch draw. They stay open (1e15 ohm) for the operating point, and alter
* closes them (1 mohm) for the sweeps.
RTAPC xcol.vddc TAPC 1e15
VTAPC TAPC 0 0
RTAPS xcol.vssc TAPS 1e15
VTAPS TAPS 0 0
RTAPQ xcol.xc3.q TAPQ 1e15
VTAPQ TAPQ 0 0
RTAPQB xcol.xc3.qb TAPQB 1e15
VTAPQB TAPQB 0 0

.control
set num_threads=1

* STANDBY OPERATING POINT
* The second pass sets the rail taps to the first answer, so the open taps draw nothing.
op
let rail_high = v(xcol.vddc)
let rail_low = v(xcol.vssc)
alter vtapc dc = rail_high
alter vtaps dc = rail_low
op
let rail_high = v(xcol.vddc)
let rail_low = v(xcol.vssc)
let rail_span = rail_high - rail_low
echo "vddc = $&rail_high"
echo "vssc = $&rail_low"
echo "cell_v = $&rail_span"

* RAILS HELD
alter vtapc dc = rail_high
alter vtaps dc = rail_low
alter rtapc = 1m
alter rtaps = 1m
let step = rail_span / 400
set low = $&rail_low
set high = $&rail_high
set step = $&step

* LEFT INVERTER, QB FORCED
alter rtapqb = 1m
dc vtapqb $low $high $step
let outl = v(xcol.xc3.q)
set left_plot = $curplot
alter rtapqb = 1e15

* RIGHT INVERTER, Q FORCED
alter rtapq = 1m
dc vtapq $low $high $step
let outl = {$left_plot}.outl
let outr = v(xcol.xc3.qb)
wrdata butterfly.txt outl outr
.endc
.end
