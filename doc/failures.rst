Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that is now in place.

Main switches set the standby drop
----------------------------------

The first switch cut used 4 um main devices at minimum length. The column settled at only 0.25 V of drop
per rail at ff_hot and leaked 520 pA per bit, because the off current of the main devices (about 6 nA for
the PMOS) was larger than the column's own leakage, so the weak devices never set the rails. The main PMOS
is now 2 um at 0.4 um length (four times less off current) and the main NMOS 1.5 um at minimum length.

Longer NMOS leaks more
----------------------

On sg13_lv the NMOS off current rises with gate length up to about 0.6 um (0.087 nA at 0.13 um against
0.67 nA at 0.3 um, 0.3 um wide, ff_hot, 0.6 V drain, 0.35 V reverse body bias). A cell and a weak NMOS
follower drawn at 0.18 um leaked more than at 0.13 um. The cell's storage and loop-cut NMOS devices and the
switch NMOS devices are now at 0.13 um. The read access device (XAR) is 0.15 / 0.2 um, because it sets the
bitline slope for the sense amplifier, and the reference stack's access devices are 0.15 / 0.3 um. PMOS devices behave as
expected and the cell pull-ups use 0.4 um.

Cells started metastable in the macro
-------------------------------------

The whole-macro operating point left every cell at Q = QB = 0.5 V and drew 470 uA from VDDA at the first
time point. The nodesets on the storage nodes were lost when the solver fell back to gmin stepping. The
benches now hold the storage nodes and the sense amplifier output latches with ``.ic`` during the first
operating point, which survives the stepping, and release them at the start of the transient.

Precharge met a written zero
----------------------------

The first access_timing released the write drivers and started precharge a fixed number of gates after
the wordline enable fell. The enable is lightly loaded, the wordline is not, so at tt precharge started
while WL and WWL were still at 0.7 V and lifted a written zero into a one (the DR1 case). The release
chain now starts from a replica row driven like a real row, and the read bench prints the time from WWL
falling to PRE_N falling (``wwl_to_precharge_ns``), which must stay positive.

Reference and sense enable ahead of the row
-------------------------------------------

RREF and the replica wordline were driven from the enable before its buffer, so the reference stack and
the replica bitline started about 0.2 ns before the row. The read of a one then saw BL fall as fast as
BLB and the split was near zero. Both are now driven from the buffered WLE through the same gate as a row.

Sense amplifier kickback
------------------------

The first sense amplifier had a 2.5 um by 1 um input pair, whose gate capacitance exceeds that of a
16-cell bitline. When SAE fired, kickback pulled both bitlines down by about 0.3 V, the input pair went
into weak inversion and the latch stalled half way, so a stored one read as a zero. The input pair is now
1.5 um by 0.4 um, the replica bitline fires SAE earlier (eight replica read paths), and every read at the
five corners returns the right value in the read bench.

Loose tolerance hid the timing order
------------------------------------

A debug run with reltol=1e-2 stepped over a whole eight-stage delay chain in one time point, so the order
of WL, WEN and PRE_N could not be read from it. The benches use the default tolerances.

Worst-of in ngspice control lines
---------------------------------

The first read and pattern decks took the worst access and wake times with ``a > b ? a : b`` in a
``let``. ngspice's control language has no such operator, the line failed on every bit and the access
figure was lost. The decks now take the larger of two values as ``(a + b + abs(a - b)) / 2``.

Whole-macro power-up in the standby bench
-----------------------------------------

The standby deck stopped with "Timestep too small" at the sleep flip-flop outputs during power-up, and an
operating point at full supply left cells and latches metastable. It now ramps the supplies from 0 V and
runs at reltol=1e-4.

Bitlines without their wire
---------------------------

Once the column was drawn its schematic lost the estimated wire capacitance (LVS refuses ideal
capacitors). Simulated that way, both bitlines of a read fell to 0 V within 0.3 ns and the read of a one
failed, and the macro's read bench stopped on a timestep too small. The estimate was also far off: the
drawn bitlines carry 33 to 34 fF of wire against the 9 fF estimated for a 45 um line, because the column is
100 um tall and each bitline runs beside a supply rail. Every bench that holds the column now simulates its
extraction, so the schematic column is no longer simulated on its own.

Sense search hid the kickback
-----------------------------

The offset search of the sense bench held both bitlines through 1 ohm, which swallowed the unequal
kickback of BL and BLB, and the threshold moved 12 to 15 mV once the lines floated. The search now sets the
bitlines through 1 Mohm, so their own capacitance takes the kickback, and forces PRE_N high so precharge
stays off while the clock is low. On the extracted column the search then found decisions near threshold
that took 2 ns to resolve at ss_cold, past the end of the run, so the run now lasts 3.5 ns after the
enable ramp.

Sense search against cell leakage
---------------------------------

The search held the bitlines of the whole column through 1 Mohm, and at ff_hot the cells' leakage pulled
BLB 25.6 mV below its source, so the offset read 23.0 mV where the lines really stood 46.8 mV apart. The
search now runs in a second ngspice process on the extracted sense amplifier and the capacitance on its
nets alone, with each device's mismatch draw (w, l, delvto, factuo) carried over from the read and read
back. At tt and the cold corners the offsets moved by about 1 mV, the capacitance of the cells'
junctions that the small deck leaves out. The search runs fell from about 3 s to under 0.1 s each.

Unmatched sense amplifier wiring
--------------------------------

The first drawn sense amplifier routed its two latch halves differently (SET_N 14 fF against RESET_N 11 fF
of wire). Its input offset then sat at +25 to +44 mV at every corner, a systematic share on top of the
mismatch, and SAE to Q took 1 ns at ss_cold. The margins still hold with 100 mV to spare.

Parallel PCell builds
---------------------

Two layout builds at once (the planted faults) stopped with a missing /tmp/bondpad_code_pre.py, because
the kit's PCell library preprocesses its modules under one fixed name in TMPDIR. ``make layout`` now gives
each build a scratch folder of its own.

A weaker lower follower did not settle
--------------------------------------

To reach the standby stretch figure the lower weak PMOS was made 0.15 / 4 um, twenty times weaker than
0.3 / 0.4 um. The standby figure at ff_hot fell by 16 %, but at ss_cold VSSC then rose so slowly that the
pattern bench's 10 ms sleep ended with the cell voltage 83 mV above its operating point and still falling
19 mV per millisecond, and the wake pass failed. The weak PMOS is back at 0.3 / 0.4 um. A switch's
settling time at the cold corners bounds how weak its follower can be.

Trapezoidal steps in the long sleep
-----------------------------------

The pattern bench's sleep at a 10 us maximum step stopped on a timestep too small 3.7 ms into the sleep at
ss_cold, and a clock typed as a PULSE source stopped the whole macro at a rising edge. Both run with
trapezoidal integration and KLU. The sleep keeps a 2 us step and the clock is typed out as a PWL source
like the other inputs. The power bench at the fs_cold crossing still stopped once on a timestep too
small, and the same deck with gear ran through (runs/crossings.txt). The whole-macro decks now use gear.
Run with gear on a loaded machine (``signoff sim``, one corner each), the pattern deck took 40.0 min at tt
and 40.5 min at ss_cold against 38.2 and 41.6 min with trapezoidal steps in the same load, read every bit
right and woke in 32.3 and 33.6 ns against 32.3 and 33.7 ns. The read deck's access at tt came out at
2.15 ns against 2.28 ns; we did not trace where the two methods part.

Reference cells left metastable
-------------------------------

The pattern bench's standby reference column took its data from nodesets. The first operating point of
the macro needs gmin stepping, which drops nodesets, so a reference cell could start near its metastable
point and flip during the sleep. Two runs stopped on a timestep too small at xref.xc10_qb, one 118 us and
one 15 us into the sleep. The reference cells are now held with ``.ic`` on their low node, as the macro's
own cells are.

Inner nets of the extracted column
----------------------------------

The extracted column is flat and names an inner net x1_n where the schematic has x1.n. Decks that held
xdut.xcol0.xc3.q with ``.ic`` then held nothing, the cells started undefined and the macro stopped on a
timestep too small in its first cycle. Every bench now names the inner nets of the column the way the
extraction does.

Drawn bitlines and the sense enable
-----------------------------------

The replica bitline of access_timing carried the 9 fF estimated for a bitline, while the drawn bitlines
carry 34 fF. SAE therefore fired at a split of about 140 mV, and with the drawn sense amplifier's offset
(sigma 16 to 30 mV, systematic +20 to +48 mV) sense_margin_one fell to 19.2 mV at ff_hot. The replica
now carries 26 fF. SAE firing later kept the row open longer and raised the active power to 201.2 uW at
tt, so the read now closes two slow stages after SAE instead of four, which the sense amplifiers do not
need, and the power is 199.8 uW.

A planted fault that no row caught
----------------------------------

The planted circuit fault of the model was first the upper weak follower drawn four times wide. It
raised the model's VDDC at ff_hot by 25 mV and its standby current from 201.5 to 209.8 pA/bit, and the
transistors agreed (208.9 pA/bit), but no row bounds that change, so the fault would not have been
caught. The standby current depends far more on VSSC, which the lower main device's off current sets at
ff_hot. The fault is now that device drawn ten times wide (15 um for 1.5 um), which pulls VSSC to about
50 mV and the standby current to about 606 pA/bit (model bench on a copy of the extracted netlist), and
the mismatch-mean standby row catches it.

Hold runs at forced rails that lose their data
----------------------------------------------

At fs_hot and a forced cell voltage of 0.2 V, 24 of 30 cells in the hold sweep ended more than 50 mV from
their rails, which snm.py rejects as no held state. The first sweep stopped on those runs. The sweep now
counts them as cells that lost their data (runs/hold_sweep.csv, column not_held), and the hold failure
model fits no Gaussian at a voltage where any cell lost its data.

Switch gates on the wrong rail
------------------------------

The main PMOS of the upper switch has its source and n-well on VDDA, while its gate SLP came from a kit
buffer on VDD. With VDD 10 % below VDDA at ff_hot the PMOS stayed partly on, VDDC rose to within 27 mV of
VDDA and standby drew 313.9 pA/bit. Both switch gates are now driven by cells/switch_driver.spice on VDDA,
which takes SLPR and SLP_NR from sram_ctrl on NMOS gates only. Two kit buffers moved to VDDA would have
leaked 141 nA at ff_hot with VDD 10 % low, because a VDD-level input leaves the input PMOS partly on.

A looser time step stopped the pattern bench
--------------------------------------------

Twice the default truncation error (trtol=14) saved a fifth of the read bench's Newton iterations and
moved its edges by at most 17 ps at tt, but the pattern deck at ss_cold then stopped on a timestep too
small at 22.6 ns, where RST_N is released 2 ns after a falling edge, in a flip-flop of sram_ctrl. The same
80 ns ran with the default. The whole-macro decks keep the default truncation error, and the pattern
bench's cost was cut at the sleep step and the reset instead.

A clock delay that covered nothing
----------------------------------

CKD, the delayed clock that opens the access window with GO, rose within 1 ps of GO at ss_cold and
10 ps ahead of A_Q, so the window opened on GO and a GO falling after an access left only 8 ps before EN
could pulse. Two more long-channel stages put CKD 164 ps after GO at ss_cold and 137 ps at ff_hot, and
the read access grew by 0.10 to 0.17 ns.

Active power with every bit flipping
------------------------------------

The power bench's window opened on the last fill write's falling edge and counted nine write recoveries
for eight writes, and its words flipped only some cells and outputs. With an exact window of eight
writes and eight reads, in which every write flips the 16 cells of its word and every read the 16
outputs, the macro drew 203.1 uW at tt against the specification's 200 uW (147.8 from VDD, 55.3 from
VDDA). D held through the reads gave 203.3 uW and the old four-stage clock delay 202.8 uW, so the extra
flips set the figure. The pattern bench now measures the same window on its own alternating reads and
writes, and the cuts below brought it under the limit.

Cuts in the active power
------------------------

We aimed the cuts at 190 uW at tt, from the block study (runs/power_blocks.csv, ``make power-blocks``).
Each attempt is recorded with the run that measured it. The pattern bench's figure before the cuts was
199.6 uW (pattern bench at tt, input buffers replaced by a source resistance, extracted column).

#. The 16 data registers were clocked every cycle although only a write loads them. A kit clock gate
   (sg13g2_lgcp_1) now passes the clock only on a served write. The gate moves the charge of the
   registers' clock pins from the host's clock driver onto VDD and adds its own, so an estimate of
   sram_ctrl alone gave only 1.5 uW at one write in two. The pattern, which holds D through its reads,
   fell from 199.6 to 195.9 uW (kept).
#. The long-channel delay stages of access_timing were halved in width. The power bench moved from
   196.96 to 196.56 uW, VDD down by 1.4 uW and VDDA up by 1.0 uW, because the row and precharge edges
   moved. The gain did not pay for timing margins that every order row would have to prove again (not
   kept).
#. The sequencer's three registers were clocked on every falling edge. A second clock gate on the
   inverted clock now passes only the edges that can change the state. The power bench's VDD power fell
   by 1.3 uW (142.29 to 141.03 uW), while its VDDA figure moved by +1.2 uW between runs whose array
   timing did not change, which is the scatter of that figure between runs (kept).
#. A read kept its row open about 1.0 ns past SAE at tt, because the eight slow stages that delay the
   wordline enable after the window opens delayed its closing too. In that time the reference bitline
   fell from 1.02 to 0.37 V and a discharged BLB from 0.88 to 0.07 V (power bench at tt, column 0), all
   of it restored by precharge from VDDA. WLEI is now a NOR of the slow chain and the window's
   complement, so the row closes a few fast gates after the read is done. The power bench fell from
   196.93 to 193.36 uW, all of it on VDDA (55.90 to 51.00 uW), and the pattern, with the sequencer's gate as well, from 195.9 to
   190.5 uW (pattern bench at tt, run pattern_v3 before the CI run) (kept).

These four attempts left the pattern 0.5 uW above the target of 190 uW. The longer reference devices of
the sense fix below (The sense bench stood apart from the macro) take less swing from BL in every read,
and the CI run of f015630 reads 189.2 uW at tt.

A looser tolerance stopped the standby bench
--------------------------------------------

The standby bench was tried at reltol 1e-3 in place of 1e-4, to save a third of its Newton iterations.
Four of its seven runs gave the same figures to the last printed digit (210.0 pA/bit at ff_hot, 205.3
with VDD high), but sf_cold, fs_hot and the run with VDD 10 % low stopped on a timestep too small at the
data registers' clock gate, whose latch the first operating point left undecided while CLK started high.
With CLK starting low and the input buffers replaced by a source resistance, ss_cold and sf_cold still
stopped at 2 ns, in the power-up ramp, in sram_ctrl's cells. The bench keeps reltol 1e-4.

The data clock gate gave D a hold time
--------------------------------------

The kit clock gate that clocks the 16 data registers drives them with no clock tree in the SPICE
netlist, so their clock edge comes 218 ps (tt) to 314 ps (ss_cold) after CLK, while the address, WE and
GO registers take CLK directly. A review run at tt with D changing 42 ps after the CLK edge wrote the
next word instead of the current one. The benches change D at the falling edge and never saw it. The
d_hold bench now measures the hold time of D at every corner (0.355 ns at ss_cold), the row
d_hold_time holds it to 0.5 ns, and the datasheet states it. The OpenROAD flow balances the gated clock
against CLK in its own layout, so its hold slack does not show this.

The sense bench stood apart from the macro
------------------------------------------

The sense bench read one column from its operating point, with the other fifteen columns as gate-only
kit devices, without their extracted wire on WL5, RREF, SAE and PRE_N, and without the other wordline
drivers. In the top level WL5 rises later behind RREF than it did there, so the reference takes a larger
share of the discharge by SAE, and a clocked read starts from the state that the previous access left.
Its margins were about twice the macro's. The bench now reads through the top level, row 6 and then row
5 one period later, and scores the second read in a column holding a one and in one holding a zero.

On that bench the margin for a one at ss_cold was 22.1 mV over 30 samples (mean 97.7, sigma 25.2 mV),
against 30 mV. RREF led WL by 62 ps and the reference took 54 % of the cell's swing by SAE. We tried four
changes (nominal splits of a one and a zero at ss_cold, extracted column):

1. RREF taken from the replica row through its own NAND. RREF rose 180 ps after WL and the split for a
   zero fell to 78 mV, against 155 mV before (not kept).
2. RREF's final inverter at 1.5/0.75 um in place of 3/1.5 um: 140 and 132 mV (not kept).
3. The same inverter at 1.2/0.6 um: 154 and 119 mV, and over 29 samples at ss_cold margins of 59.1 mV
   for a one and 54.4 mV for a zero. The slow edge made the reference's start hang on RREF's load, and
   15 fF more on RREF took the zero's split to 84.6 mV, against 140.4 mV with the 3 um inverter (not
   kept).
4. The reference's two access devices at 0.3 um in place of 0.2 um, with the 3/1.5 um inverter: 135.5 and
   135.5 mV, and 148.3 and 122.9 mV with 15 fF more on RREF (kept).

A balanced latch stopped the search
-----------------------------------

One ss_cold sample of the sense bench stopped because the StrongARM was still balanced (SET_N 0.57 V,
RESET_N 0.49 V) 3.5 ns after the enable, at a bisection point 4.69 mV from zero. A latch that has not
left its balance there sits on its threshold, so the search now takes that point as the offset. A latch
that ends with both outputs at one rail still fails the run.
