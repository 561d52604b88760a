pirstandbyram datasheet
=======================

pirstandbyram is a synchronous single-port SRAM of 16 words by 16 bits on IHP SG13G2, built from sg13_lv
devices at 1.2 V. It holds the defect-pixel table of a duty-cycled vision sensor, which stops its clock
between frames. In standby two self-controllable voltage level (SVL) switches on every column lower the
cell supply VDDC and lift the cell ground VSSC, so the array keeps its data at a fraction of its awake
leakage and wakes for an access within two clock cycles. Each column carries its own switches, a
precharge and write circuit, a StrongARM sense amplifier with an output latch, and sixteen 7T cells
whose seventh device (NI) cuts the left pull-down while the row is read. A SystemVerilog sequencer
(sram_ctrl with sleep_seq, sg13g2_stdcell) registers the access, blocks access through sleep and raises
READY after a one-cycle wake count.

Every figure below names its run and its source:

- *extracted*: the drawn column simulated from its Magic extraction, with the decoder, wordline
  drivers and access timing as schematics with estimated wire loads and the control logic as kit cells.
- *schematic*: the hand-written netlists with estimated wire loads.
- *model*: the Python model in model/, whose device tables come from block simulations at the corner
  in hand (benches/model.py).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, 50 MHz. CE, WE, A and D are sampled on the rising edge and SLEEP on the falling edge. CLK
       may stop only while low.
   * - RST_N
     - input
     - asynchronous reset of the control logic, active low
   * - CE
     - input
     - access request
   * - WE
     - input
     - 1 writes, 0 reads
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data, sampled only at a rising edge that starts a write. D must be held 0.36 ns after
       CLK rises (ss_cold, d_hold bench), because the data registers' clock comes through a clock gate.
   * - Q[15:0]
     - output
     - read data, held until the next read. Access and active power are given with an sg13g2_buf_1
       input and 5 fF of wire on each output.
   * - SLEEP
     - input
     - standby request, sampled on the falling edge
   * - READY
     - output
     - high when the access presented at the next rising edge will be served
   * - VDD
     - supply
     - periphery and control logic, 1.2 V
   * - VDDA
     - supply
     - upper switches, their gate drivers and the n-wells of the array, 1.2 V. Its current is the
       standby figure.
   * - VSS
     - supply
     - ground and substrate

VDD and VDDA are both 1.2 V. VDD may lie up to 10 % above VDDA, and up to 10 % below it only in
standby, because reads with VDD 10 % below VDDA miss the 30 mV sense margin at sf_cold: the bitlines
precharge from VDDC, that is from VDDA, so at sense enable they sit close to a lower VDD, where the sense
amplifier on VDD has a wider offset. VDD must come up together with VDDA or before it, because the
switch gate drivers on VDDA take their state from the control logic on VDD.

Operation
---------

**Read.** CE high and WE low at a rising edge start a read of word A. The row's WLB falls first, so NI is
off whenever the row is open, then WL rises and the cell discharges BLB against the reference stack on
BL. A replica bitline of 26 fF fires the sense amplifier, the result is latched into Q, and the row
closes by itself a few fast gate delays after the read is done, which keeps the bitline swing and the
precharge current small. WL falls first, then precharge starts, then WLB rises. Q is valid within 5 ns of the
edge at every corner and stays until the next read.

**Write.** CE and WE high at a rising edge write D into word A. The data registers are clocked only at
such an edge, through a clock gate, so D is ignored in every other cycle. WL and WWL stay high until just
after the falling edge, with the write drivers pulling one bitline of each column to VSSC. WWL falls
before precharge starts, so a written zero is not lifted.

**Sleep entry.** SLEEP sampled high at a falling edge (F0) drops READY, so no access is taken from the
next rising edge on. At the next falling edge (F1) SLP rises and SLP_N falls. The main switches open and
the weak devices of the switches set the rails, which settle within milliseconds on cold silicon.
Precharge stays on from VDDC, so the bitlines follow VDDC down and no bitline floats. The host may
then stop CLK low, but not before F1. READY falls a cycle ahead of the switches, so a host that stops
the clock as soon as READY falls leaves the main switches on and the array awake (1.6 against 0.2 nA
per bit at ff_hot).

**Sleep.** With the clock stopped, the array draws only its leakage from VDDA. The periphery on VDD
stays powered, holds every wordline low and WLB high, and its leakage is reported apart.

**Wake.** SLEEP sampled low at a falling edge (W0) closes the main switches. After the one-cycle wake
count READY rises at the next falling edge (W1), and the access presented at the following rising edge
is served. A host that waits for READY gets this timing at every corner. Note that SLEEP raised again
during the wake count is taken only once READY is high, so a host that holds CE high is served one
access before the bank sleeps again. Reset puts the sequencer in the wake state, so READY rises at the
first falling edge after RST_N is released.

.. figure:: sleep_wake.png

   Sleep entry and wake at 50 MHz, drawn from the sequencer's edges by tools/plots.py and not simulated.
   The sleep is drawn short. The clock must stay stopped until the rails have settled, which takes
   milliseconds on cold silicon.

Results per corner
------------------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), sf_cold
(1.08 V, -20 C) and fs_hot (1.08 V, 85 C). Margins are over fixed-seed mismatch samples: 100 for hold,
30 for sense.

.. include:: datasheet_results.rst

Active power is bounded at tt, as the specification sets it, and printed at the other corners from the
same window of the pattern bench. The periphery column of the standby
table is the VDD current of the sleeping macro divided by 256 bits. doc/periphery_standby.rst splits it
by block.

Simulator tolerance
~~~~~~~~~~~~~~~~~~~

The figures above come from gear integration at reltol 1e-3, which CI can afford. ``make accuracy`` runs
the pattern's first 16 cycles at that tolerance and at 1e-4 (runs/accuracy.csv, commit eb3165e,
extracted column). CI's setting reads every timing figure late, so the access figures are pessimistic and
the order rows read slightly optimistic margins.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, reltol 1e-3 against 1e-4
     - ss_cold, reltol 1e-3 against 1e-4
   * - Read access
     - 2.300 against 2.238 ns (+2.7 %)
     - 3.601 against 3.485 ns (+3.3 %)
   * - WWL falling to precharge
     - 0.559 against 0.550 ns (+1.6 %)
     - 0.851 against 0.828 ns (+2.8 %)
   * - GO to the delayed clock
     - 0.153 against 0.133 ns (+16 %)
     - 0.179 against 0.154 ns (+17 %)

Area
~~~~

The drawn column is 11.36 by 98.25 um (1116 um2, signoff/column.toml). Only the column is drawn, so the
macro's area is an estimate. Sixteen columns take 0.0179 mm2. The control logic's cells take 0.0013 mm2
(instance area in the OpenROAD flow of sram_ctrl). The decoder, wordline drivers and access timing hold
about 580 devices, which we take at 2 um2 each, or 0.0012 mm2. The macro would then take about
0.020 mm2, with the columns abutting at their drawn width, which is wider than the cell (column_pitch in
signoff/pending). The top level's wire loads are estimated for columns at a 4 um pitch. With the columns
abutting at their drawn width these wires are about three times longer, and active power at tt then
exceeds 200 uW.

.. figure:: column_layout.png

   The drawn column, turned on its side: array on the right, periphery and switches on the left
   (layout/plot.py).

Standby model
-------------

The model solves the current balance of one column in standby. Every device of the extracted column
that touches VDDA, VDDC or VSSC carries a table of its drain, gate and bulk currents against gate,
drain and body voltage, made by DC sweeps of that device at the corner in hand. With every net of the
column at its standby level (storage nodes at the rail of their data, bitlines at VDDC through
precharge, NI stack nodes at VSSC), the model finds the VDDC at which the upper switch supplies what the
column draws and the VSSC at which the lower switch sinks it. The standby current per bit is then the
VDDA current plus the NI gate current on WLB, divided by 16 rows, as the standby bench counts it.
The model bench compares it with the operating point of the same extracted column at the same corner
(``model.leak_error_pct``).

.. figure:: standby_corners.png

   Standby rails and current per bit at each corner's own temperature, transistors and model
   (runs/model_sweep.csv, ``make model-sweep``). The red line is the 300 pA/bit limit.

.. figure:: model_leakage.png

   Standby current per bit against temperature at every process corner and supply, model (lines) and
   transistors (dots), runs/model_sweep.csv.

Across the five corners and three temperatures (-20, 27 and 85 C) the model lies within 4 % of the
transistors, and its rails within 4 mV of theirs (runs/model_sweep.csv). The largest error, 3.9 %, is at
ss_cold and -20 C, where the gate current of the NI devices on WLB is 40 % of the figure. Note that the
model bench compares the model with the column's own operating point at the corner. The standby bench
runs the whole macro from active into sleep, and at ss_cold its transient still lies 6.1 mV from that
operating point after 15 ms, though its current there agrees with the operating point's (0.173 pA/bit).
The standby bench also counts the switch driver's VDDA current (9.4 pA/bit at ff_hot), which the model
and the column's operating point leave out, because the one driver serves all sixteen columns.

**Hold failure.** A cell loses its data when its hold SNM reaches zero, so its failure probability at a
cell voltage V is the Gaussian tail Q(mean(V) / sigma(V)), with mean and sigma interpolated from
30-sample hold runs at forced rails (runs/hold_sweep.csv, ``make hold-sweep``, extracted column). At
fs_hot, 24 of 30 cells at 0.2 V did not hold at all, so no Gaussian is fitted there.

.. figure:: hold_snm.png

   Hold SNM against VDDC - VSSC (mean and mean less three sigma over 30 samples, extracted column).
   The dotted lines mark each corner's standby cell voltage, and the red line is the 45 mV limit.

**Sense failure.** A read of a one fails when the sense amplifier's offset lies above the bitline split,
and a zero when it lies below minus the split. With the means and sigmas of split and offset over the
sense bench's samples, the failure probability of each read is Q((split -/+ offset) / sigma), where sigma
adds the two sigmas in quadrature.

**Wake energy and break-even.** Waking recharges VDDC and discharges VSSC of the sixteen columns,
drives the switch gates, runs the sequencer for the two cycles of entry and the two of wake, and
serves the first access. The model bench simulates the wake of one column from its standby state and
the sequencer's four cycles, and takes the first access as one cycle of the active power measured at
tt, scaled with the square of the supply. The first access is spent whether the bank slept or not, so
the break-even sleep counts only the rails and the sequencer: t = E / (P_awake - P_sleep), with both
powers from the model's current balance (the awake one with VDDC at the supply and VSSC at ground).

.. include:: model_results.rst

At the settled standby rails no corner comes near a hold failure. There the hold bench, with mismatch on
the cells and the switches, puts the SNM's mean 15 sigma or more above zero (220 mV with a sigma of
14 mV at fs_hot). The sweep holds the rails fixed, so its sigma of 5 to 8 mV leaves out the switches'
mismatch, and it was run at tt, ss_cold and fs_hot only. Its Gaussian tail stays below one cell in 10^9
down to about 0.22 V at tt and at every swept voltage from 0.2 V at ss_cold. At fs_hot the cells hold
with margin from 0.3 V, while at 0.2 V 24 of 30 lost their data.

The sense amplifier's worst read is a zero at sf_cold. There the split of 119.8 mV (sigma 5.0 mV) and
the offset of 4.8 mV (sigma 28.7 mV) leave the mean 4.3 combined sigmas from a wrong read, or 9.3e-6 per
read of a bit. A one at ss_cold follows at 4.5e-6, with a split of 131.7 mV (sigma 19.9 mV). The model
takes split and offset as independent. In this run's samples the bench's own margin for a zero at
sf_cold has a sigma of 27.7 mV against the 29.1 mV that the two add up to, so the model's figure is
slightly pessimistic there. The sense bench reads through the top level after a full access cycle, and
its offset search holds each amplifier at the common mode of its own read. That lies higher for a zero
than for a one, and there the offset's sigma is wider.

The break-even sleep is under 10 us on fast, hot silicon, where leakage dominates, and 4.3 ms on slow,
cold silicon. A sensor at 30 frames per second that sleeps for most of each 33 ms frame therefore saves
energy at every corner.

Changes from the published switch
---------------------------------

The SVL switches follow *Low Power Memory Cell Design* (PhD thesis, Thapar University, 2013), chapter 4,
sections 4.5.1 to 4.5.3, where an upper switch (USVL) and a lower switch (LSVL) are combined on a 7T cell
in a 45 nm process. We changed the following, and why:

- **Devices.** Every device is sg13_lv in IHP SG13G2. The published cell is in a 45 nm process that is
  not on this machine.
- **Leakage mechanism.** The published figures are taken at 27 C, where the thesis names gate leakage
  the prevailing mechanism (section 4.7), and its switches are judged largely by the gate leakage they
  remove. On sg13_lv at 85 C subthreshold current dominates, so the switches are sized for subthreshold
  leakage on fast, hot silicon. Gate tunnelling still matters on cold silicon, where the NI gates on WLB
  carry up to 40 % of the standby current, so the standby figure counts the WLB gate current.
- **Weak devices.** The published switches put two weakly-on devices in series on each rail. We use one
  per rail with its body biased. The upper one is an NMOS follower with its body on VSS, and the lower
  one a PMOS follower on the VDDA n-well. The reverse body bias sets the standby drop, and two thresholds
  per switch would leave too little of 1.08 V across the cell at -20 C (doc/switch_study.rst).
- **Per-column switches.** Each column carries its own pair, so a column is a self-contained slice that
  is drawn and extracted as one block.
- **Precharge through sleep.** Precharge is sourced from VDDC and stays on in standby, so the bitlines
  follow VDDC and no bitline floats or leaks from the full supply. The write drivers and the read
  reference are footed on VSSC.
- **Corners and mismatch.** The published figures are nominal at one temperature. Every row here holds
  at five corners of process, supply and temperature, with mismatch where matching matters, and the
  drawn column is extracted.

Known limits
------------

- The standby stretch of 150 pA/bit is not met (210.0 pA/bit at ff_hot, of which 9.4 is the switch
  driver). Three recorded attempts are in doc/switch_study.rst.
- The sense amplifier's latch halves carry unequal wire in the drawn column, which adds a systematic
  offset (means of +5 to +18 mV over the sense bench's samples, doc/failures.rst). The margins above
  include it.
- The column periphery is 11.4 um wide against a 3.5 um cell, so the columns would not abut at the cell
  pitch.
