Design review
=============

The plan was reviewed before any design work, and again for a second set of cases. Each finding below
names the failing case, its severity, the fix that is now in the design, and the bench, row or recorded
run that covers it. No limit was eased.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A written zero is lifted when precharge starts while the write wordline is still high and NI is off.
     - serious
     - access_timing ends every access in one order: WL and WWL fall, the write drivers release four
       stages later, precharge starts four stages after that, and ROWEN (hence WLB) follows precharge.
     - ``write_release_order`` row (``read.wwl_to_precharge_ns`` above 0 at every corner) and the
       pattern bench at every corner.
   * - DR2
     - A same-type diode switch drops only about 0.14 V on fast, hot silicon and leakage misses the limit.
     - serious
     - Weak-on devices take the published form: an NMOS follower from VDDA (body on VSS) and a PMOS to VSS
       with its n-well on VDDA. One device per switch, sized from the switch study.
     - ``standby_leakage`` row at ff_hot, ``hold_snm`` at five corners, doc/switch_study.rst.
   * - DR3
     - Floating bitlines bypass both switches.
     - serious
     - Precharge comes from VDDC and stays on in sleep. Write drivers and the reference stack are footed
       on VSSC. VDDA feeds only the upper switches and the n-wells.
     - standby bench (VDDA current apart from VDD).
   * - DR4
     - Cold rails settle in milliseconds and a short sleep passes silently.
     - serious
     - The pattern bench sleeps 10 ms with a 2 us maximum step and reports VDDC - VSSC of column 0, its
       drift over the last tenth of the sleep and its distance from a standby reference column. The wake
       pass counts as failed when the drift exceeds 2 mV or the distance 20 mV.
     - pattern bench figures ``sleep_drift_mv``, ``sleep_reference_error_mv``, ``sleep_settled``;
       ``standby_start`` row.
   * - DR5
     - The longest run is larger than planned and CI time is at risk.
     - serious
     - Q drives one kit buffer input with 5 fF of wire. The sleep uses a 2 us maximum step and KLU. The
       pattern runs 72 cycles in march order instead of about 120. Bench times are recorded.
     - runs/bench_times.rst and CI wall time.
   * - DR6
     - Sense rows with samples but no corners would run at tt only.
     - minor
     - Both sense rows list all five corners in the locked limits.
     - the lock.
   * - DR7
     - READY rose after the edge whose access it allowed.
     - minor
     - sleep_seq runs on falling edges, READY rises at W1 and the access at the next rising edge is served.
     - tests/test_logic_netlist.py (gate netlist in ngspice), pattern bench.
   * - DR8
     - A read wordline held through a clock stopped high lets the floating storage node drift.
     - minor
     - The read wordline closes after the sense amplifier fires (DONE latch in access_timing), and ROWEN
       follows the same gated window, so WLB rises and NI turns on again while the clock stays high.
       CLK may still be stopped only low.
     - ``make dr8`` at ff_hot, runs/dr8.txt: wordlines stay below 0.2 mV, WLB stays at 1.32 V, the stored
       zero drifts 0.23 mV in 1 us (105 mV when ROWEN followed the plain window), Q moves 0.10 mV, and
       the next two reads are right.
   * - DR9
     - The hold budget left out the switches' own mismatch.
     - minor
     - The hold bench draws mismatch on the column's own switches too.
     - ``hold_snm`` at five corners.
   * - DR10
     - The pattern bench expected 512 bits but read 768.
     - minor
     - The pattern bench scores 512 bits in two passes of a march (see R1 and L2). A bit not read, or
       one whose Q did not change, counts as an error. Errors are printed per pass.
     - pattern bench, tests/test_macro_check.py.
   * - DR11
     - The split was asymmetric and the reference mismatch was left out.
     - minor
     - The reference is footed on VSSC and built from two cell read paths in series, with longer access
       devices. The sense bench takes
       each sample's split from a real read per polarity.
     - ``sense_margin_one`` and ``sense_margin_zero``.
   * - DR12
     - The read bench loaded the timing nets with one column.
     - minor
     - The read figures come from the whole macro in the pattern bench, and the sense bench reads
       through the top level with its sixteen extracted columns.
     - pattern and sense benches.
   * - DR13
     - The control logic's power share was too low.
     - minor
     - Control and clock are budgeted at 65 uW. Bench drivers and loads sit on their own supply.
     - ``active_power`` row, power bench prints VDD and VDDA power apart.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A checkerboard depends on A0 alone, so a decoder that ignores A1 to A3 passes every row.
     - serious
     - The first fix added a pass of 16 different words. The march order that replaced it (ascending
       write, ascending read and write of the inverse, descending read) finds the same faults without a
       pass of its own: a row that answers for another address is read after its alias was overwritten,
       in one direction or the other.
     - ``pattern`` rows; tests/test_macro_check.py runs the schedule on a model memory with each address
       bit stuck at 0 and at 1, and every case fails.
   * - R2
     - A straight leakage ramp that has lost under 20 mV passes the 2 mV drift check.
     - serious
     - Just before W0 the pattern bench compares VDDC - VSSC of column 0 with a reference column held in
       standby at its operating point, at the same corner. More than 20 mV apart fails the wake pass.
     - pattern bench ``sleep_reference_error_mv``.
   * - R3
     - No bench checks that a mismatched cell can be written at sf_cold.
     - serious
     - The write-margin bench lowers the wordline of a 5 ns write until the cell no longer flips, for
       each value, and the project's own rows hold the margin's mean less three sigma above 0 at sf_cold
       over 100 samples. ``make write-margin`` records the run.
     - ``write_margin_zero`` and ``write_margin_one`` rows; runs/write_margin.txt: 304.8 mV and 375.1 mV
       (mean 364.5 and 432.6 mV, sigma 19.9 and 19.2 mV, schematic cell).

Review of the first landing
---------------------------

The landed macro was read again, with short runs of one column or of the macro at one corner each. None
of the plan's blocks changed. Figures named here come from the runs in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A control-mode ``meas`` keeps six digits, so a wake crossing 15 ms into the run read 30 ns at
       every corner, whatever its true value between 30 and 40 ns.
     - serious
     - The wake interval is formed inside one meas, from W0 to each Q crossing of the first read after
       wake, and the worst of the 16 bits is kept. Access, release and wordline times are single-meas
       intervals too.
     - ``wake`` row; tests/test_deck_measurements.py (a Q edge 32 ns after W0 behind a 15 ms stop reads
       32.0 ns).
   * - L2
     - 168 of the 1,024 scored pattern bits expected the value that Q already held, so a read that never
       fired scored them right.
     - serious
     - The pattern runs in march order: ascending write of the checkerboard, one unscored read, ascending
       read and write of the inverse, sleep, descending read of the inverse. Each of its 512 scored bits
       changes Q. Q is also sampled at each read's rising edge, and a bit counts as proven only if it held
       the other value there. Unproven bits count as errors and ``proven_bits`` is printed.
     - ``pattern`` rows, ``pattern.proven_bits``; tests/test_macro_check.py, including a model memory
       with each address bit stuck, which the march must fail.
   * - L3
     - The sense offset search held both bitlines through 1 ohm, hiding their unequal kickback (12 to
       15 mV toward a one).
     - serious
     - The search sets the bitlines through 1 Mohm, so their own capacitance takes the kickback. It now
       runs on the extracted sense amplifier alone with the read's mismatch draw, so no cell leaks through
       the 1 Mohm (doc/failures.rst). SAE keeps its forced ramp at the read's own slope.
     - ``sense_margin_one`` and ``sense_margin_zero`` at five corners, on the extracted column.
   * - L4
     - The measurements written into the decks (wake, access, release order, power, sleep drift) had no
       known-answer test.
     - serious
     - The measurement lines of the decks are made by functions of benches/host.py, which a pytest runs
       in ngspice on PWL stand-ins with known answers, unequal values in both orders and a swapped edge.
       The column bench and the clock-high run have the same kind of test.
     - tests/test_deck_measurements.py, tests/test_column_read.py.
   * - L5
     - WLB fell only 37 to 90 ps before WL or WWL rose, an order that extracted wire on WLB can invert.
     - serious
     - access_timing has two more slow stages (0.6 / 0.25 um) ahead of the wordline enable. The read bench
       prints ``wlb_to_wl_ns``, the smallest WLB-to-wordline time over every access, and the project's own
       row ``wlb_before_wordline`` holds it above 0 at every corner on the extracted column.
     - ``wlb_before_wordline`` row, read bench.
   * - L6
     - The main upper switch is 2.96 kohm at tt, not under 2 kohm, and VDDC drooped by a quarter of the
       supply while precharge restored the bitlines.
     - serious
     - The read bench prints the worst VDDC droop and VSSC lift of the 16 columns over its accesses: 265 and
       104 mV at tt, 191 and 81 mV at ss_cold (read bench, extracted column). The switch study now splits
       each rail's standby current between the main and the weak device, and the svl_upper comment gives
       3 kohm. A 4 um main PMOS would cost 1.8 % of the standby current at ff_hot (study, schematic column)
       for about half the droop. It was not drawn in this round, because no row misses with the present
       droop.
     - read bench ``vddc_droop_mv`` and ``vssc_lift_mv``, doc/switch_study.rst.
   * - L7
     - The standby figure left out the NI gate current that the wordline drivers feed on WLB.
     - minor
     - The reference column of the standby bench has its WLB on a source of its own, and its current per
       bit is added to the array figure and taken from the periphery's. The hold bench does the same for
       its column.
     - standby bench ``wlb_gate_pa_per_bit``, tests/test_standby_check.py.
   * - L8
     - The standby figure held whatever data power-up left, by accident the leakiest.
     - minor
     - The bench counts the ones held by all 256 cells at the end of the sleep and fails unless the array
       holds all zeros, the leakiest data at ff_hot.
     - standby bench, tests/test_standby_check.py.
   * - L9
     - The standby figure is nominal, and mismatch raises the mean by about a tenth.
     - minor
     - The project's own row ``standby_leakage_mismatch_mean`` prints the mean of the column's standby
       current over the hold bench's 100 draws at ff_hot, beside the nominal row.
     - ``standby_leakage_mismatch_mean`` row.
   * - L10
     - Data taps to VDD and 0 put an all-zeros column at ff_hot on its metastable solution.
     - minor
     - The taps of the hold and standby benches pull to the column's own VDDC and VSSC, and a run fails when
       any cell ends more than 50 mV from its rail.
     - hold bench ``rail_error_mv``, standby bench ``reference_rail_error_mv``, tests/test_snm.py and
       tests/test_standby_check.py.
   * - L11
     - The read bench dropped the only read that follows a write.
     - minor
     - Every read is timed. The first read follows a write of the opposite word.
     - read bench.
   * - L12
     - The sense bench included the schematic column directly and drove its inputs from ideal sources.
     - minor
     - The bench takes the column from the netlist that signoff gives it (the extraction, once drawn). It
       reads through the top level, whose control logic is a stand-in of kit cells driven through a
       source resistance.
     - sense rows, tests/test_sense.py.
   * - L13
     - Misstated sizes in comments and notes.
     - minor
     - The replica bitline's XRIN is described as 1.0 um2 against the 0.6 um2 sense input, and
       doc/failures.rst names the 0.15 / 0.2 um read devices.
     - reading.
   * - L14
     - signoff/pending missed CI time and area, and no rule script was named.
     - minor
     - signoff/pending names what is still open, the CI time where it misses its aim among them. The drawn
       column's area is a figure of signoff/column.toml (``column.area_um2``) and is quoted in the README.
       ``make rules`` runs layout/rules.py (LU.b and the wide-metal spacing) on the drawn column in CI.
     - signoff/pending, runs/bench_times.rst.

Review of the access timing changes
-----------------------------------

The two wordline-enable stages (L5) and the row enable that follows a finished read (DR8) change the
timing of access_timing, so they were read against the specification by a reviewer who had no part in
them, with read runs at four corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - ROWEN taken from the gated window rose 65 to 163 ps after the plain one and gave back most of the
       L5 lead: WLB led WL by 0.106 ns at sf_cold against 0.246 ns.
     - minor
     - ROWEN is one gate, WDDD or (EN and not RDONE), so it opens straight from EN and closes with a
       finished read. WLB now leads by 0.21 to 0.34 ns (read bench, five corners, extracted column).
     - ``wlb_before_wordline`` row.
   * - A2
     - Nothing measured how a read ends, and at ff_hot ROWEN falls 55 ps before PRE_N, so the comment
       "closes after precharge has started" was wrong. WLB still rises after PRE_N through the decoder.
     - minor
     - The read bench prints ``precharge_to_wlb_ns``, PRE_N falling to WLB rising on every access, and
       the project's own row holds it above 0. The comment now says what happens.
     - ``wlb_after_precharge`` row (0.34 ns at ff_hot, read bench), tests/test_deck_measurements.py.
   * - A3
     - The EN inverter drove nothing once ROWEN took the gated window.
     - minor
     - EN drives the ROWEN gate again.
     - reading.

Review of the drawn column
--------------------------

The macro was read again once every row of the specification had been built, with short runs of one
column or of the macro at one corner each. C1, C2, C5 and C10 wait for the column at the cell pitch and
stand in signoff/pending under the keys named. The figures in the last column come from the runs named
there (extracted column, schematic periphery).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The periphery is placed by a small placer and track router, 11.36 um wide against the 3.515 um cell
       and as tall as the array, so sixteen columns would not abut and each bitline carries 34 fF.
     - serious
     - Not built yet. The periphery is to be drawn at the cell pitch as leaf functions of explicit
       coordinates, and the sixteen columns side by side as the block array.
     - pending ``column_pitch``.
   * - C2
     - Unequal wire on SET_N and RESET_N and on LATCH and LATCH_N sets a systematic sense offset of +12 to
       +36 mV at every corner.
     - serious
     - Not built yet. Two mirror halves about the column's centre line with an ABBA input row.
     - pending ``sense_amp_wiring``.
   * - C3
     - The upper switch's gate came from a kit buffer on VDD while its source is on VDDA. With VDD 10 %
       below VDDA at ff_hot, VDDC rose to within 27 mV of VDDA and standby reached 313.9 pA/bit.
     - serious
     - cells/switch_driver.spice on VDDA drives SLP and SLP_N, with SLPR and SLP_NR on NMOS gates only
       (doc/periphery_standby.rst).
     - own rows ``standby_vdd_low`` and ``standby_vdd_high`` at ff_hot, 300 pA/bit (204.9 and
       205.3 pA/bit, standby bench, two-core CI run of f721c37).
   * - C4
     - CI's simulations added up to about 380 CPU minutes, so 2 cores would run for over three hours.
     - serious
     - The sleep at a 100 us step limit, one reset cycle, access inputs with the falling edge, the sense
       search on the amplifier alone, a cheaper standby bench, and the standby fault on one run.
     - runs/bench_times.rst and the two-core CI run recorded there; pending ``ci_time`` while the budget
       is missed.
   * - C5
     - VDDC drops by 17 to 25 % of the supply and VSSC lifts by 7 to 10 % in every active cycle.
     - serious
     - The read bench prints both as a share of the supply. The fix waits for the shorter bitline.
     - ``read.vddc_droop_pct`` and ``read.vssc_lift_pct`` at every corner; pending ``active_droop``.
   * - C6
     - The power window counted 9 write recoveries for 8 writes, and its words toggled only 8 to 16
       outputs per read.
     - minor
     - An exact window of 8 writes and 8 reads from 5 ns after a falling edge, with three words taking
       turns so that every write flips its 16 cells and every read its 16 outputs. This gives 203.1 uW at
       tt, above the 200 uW row.
     - ``active_power``, in the pending list with its cause; tests/test_macro_check.py.
   * - C7
     - The standby mismatch-mean row took its draws from alternating data, 6.5 % below all zeros.
     - minor
     - The hold bench holds all zeros, which also gives the lower SNM at fs_hot and ff_hot, and prints
       its leakage only when every cell holds a zero.
     - ``standby_leakage_mismatch_mean`` and ``hold_snm``.
   * - C8
     - CKD rose within 1 ps of GO at ss_cold and 10 ps ahead of A_Q, so it covered neither, and a GO
       falling after an access left 8 ps before EN could pulse.
     - minor
     - Two more long-channel stages: CKD now rises 164 ps after GO at ss_cold, 150 ps at tt and 137 ps at
       ff_hot. The predecode is covered by ROWEN and the decoder's enable buffer, and WL rises 0.36 to
       0.60 ns after the last SEL edge.
     - own rows ``clock_delay_after_go`` (0.137 ns at ff_hot, the least) and ``idle_wordline`` (6.8 uV);
       ``read.sel_to_wl_ns`` printed.
   * - C9
     - The datasheet said every input is sampled on the rising edge, and READY falling does not mean the
       switches are open.
     - minor
     - The pin table and the sleep text give SLEEP's falling edge and say when the clock may stop.
       ASLEEP comes with deep standby.
     - reading.
   * - C10
     - The macro's row wire estimates (12 to 15 fF, 64 um) disagree with the drawn column's width.
     - minor
     - Not built yet. The drawn array's extraction is to replace them.
     - pending ``column_pitch``.

Review of the switch drivers and the clock delay
------------------------------------------------

The switch drivers on VDDA (C3) change a supply and the clock delay (C8) the timing order, so both were
read against the specification by a reviewer who had no part in them. The reviewer ran the read bench at
ss_cold and ff_hot, copies of it with probes at four corners, and the driver with its real loads at five
corners and three supply ratios. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VDDA up and VDD still at 0 V, SLPR and SLP_NR are both low and the level shifter has no state:
       SLP sat at 1.06 V with 4 uA through the SLP_N stage at ff_hot, and at 0.74 V at ss_cold.
     - minor
     - The datasheet asks for VDD with or before VDDA. A VDDA power-on default is not built yet.
     - pending ``switch_driver_power_up``.
   * - S2
     - The model's wake and sequencer decks still drive the switch gates from kit buffers.
     - minor
     - Not done yet.
     - pending ``model_switch_driver``.
   * - S3
     - Timed from W0 at ss_cold, SLP reaches 10 % at 1.19 ns and SLP_N 90 % at 1.33 ns, past the 1 ns that
       the wake budget gives the switches, and the note timed them from SLPR.
     - minor
     - The note gives both timings. The first read is clocked 30 ns after W0, so the wake row keeps its
       margin.
     - ``wake`` row at ss_cold (pattern bench).
   * - S4
     - Nothing measured the wordlines after GO falls, which the clock delay guards.
     - minor
     - The read bench prints CKD after GO at both GO edges and the wordlines' highest level through the
       idle cycle after the last access.
     - own rows ``clock_delay_after_go`` and ``idle_wordline``, tests/test_deck_measurements.py.

Review of the switch gates on VDDA and the CI on two cores
-----------------------------------------------------------

The landing that moved the switch gates to VDDA was read again with its run folders and short runs of
the read and power decks at tt. G1 to G7 are its findings. The repairs changed the structure of
sram_ctrl and sleep_seq (clock gates) and the timing order of access_timing (the row closes as the
window closes), so both were read against the specification by reviewers who had no part in them. R1
to R4 are their findings. Figures name their runs (extracted column, schematic periphery).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Active power with every bit flipping was 203.1 uW at tt against 200 uW, carried by the periphery
       (sram_ctrl 42.7, access_timing 45.4 and the columns' VDD part 46.9 uW).
     - serious
     - The block study is a make target. The data registers and the sequencer are clocked only when
       they can change, and a read's row closes as its window closes. With the longer reference of S1 the
       pattern reads 189.2 uW at tt (CI run of f015630), under the 190 uW target.
     - ``active_power`` (pattern.active_uw), runs/power_blocks.csv.
   * - G2
     - The two-core CI run took 128.7 minutes and 251.8 CPU minutes, and the read and power benches
       reran the macro for figures that the pattern exercises.
     - serious
     - One whole-macro run a corner: the pattern measures every read figure and the power window. The
       host drives through a source resistance, and the sense bench parses its read deck once. The
       standby bench keeps reltol 1e-4, because 1e-3 stopped three of its runs (doc/failures.rst).
     - runs/bench_times.rst; the two-core run of eb3165e did not finish within its record, so pending
       ``ci_time`` stays with the measured figures.
   * - G3
     - CI's setting (gear at reltol 1e-3) reads timing a few percent slow, and no record said how much.
     - minor
     - ``make accuracy`` runs the pattern's first cycles at both tolerances at tt and ss_cold. The
       datasheet states each timing figure's error.
     - runs/accuracy.csv.
   * - G4
     - The switch driver holds its standby state only while VDD is up.
     - minor
     - Waits for the always-on part of deep standby.
     - pending ``switch_driver_power_up``.
   * - G5
     - The model's wake and sequencer decks drove the switches from kit buffers, and the driver's own
       table came from a run outside the make targets.
     - minor
     - Both decks use cells/switch_driver.spice with the other 15 columns' gate load. ``make
       switch-driver`` records the driver at every corner and supply ratio.
     - ``model_agreement`` (model bench), runs/switch_driver.txt.
   * - G6
     - Folded into the pattern, the droop and lift would span the sleep, the read after an opposite
       write and the idle cycle after a read would be lost, and the power would vanish with a wrong bit.
     - serious
     - Droop and lift are taken in the access cycles on either side of the sleep. A read of word 1 right
       after a write of the opposite data on every column and an idle cycle end the pattern. The power is
       printed whatever the bits.
     - pattern figures at every corner, tests/test_macro_check.py, tests/test_deck_measurements.py.
   * - G7
     - Deep standby placed naively in the pattern would overwrite the sleep marks and time wake_ns from the
       deep wake.
     - serious
     - The standby sleep keeps its own marks (stop, wake) and the read figures their own windows. Deep
       standby itself is not built yet.
     - pending ``deep_standby``.
   * - R1
     - The data registers' clock gate drives 16 flip-flops with no tree in the SPICE netlist, so GCLK
       crosses half supply 218 ps (tt) to 314 ps (ss_cold) after CLK. D changing 42 ps after the CLK edge
       wrote the wrong word at tt, so D now has a hold time at the pins.
     - serious
     - The datasheet states the hold time of D, measured by the d_hold bench at every corner.
     - own row ``d_hold_time`` at every corner (d_hold bench, 0.355 ns at ss_cold against 0.5 ns).
   * - R2
     - The power records still quoted 203.1 uW from the power bench.
     - minor
     - README, datasheet, pending list and failure notes follow the pattern's figure.
     - this landing's CI run.
   * - R3
     - The later D_Q could reach the write drivers after WEN opens them.
     - checked
     - None needed: D_Q leads WEN by 324 ps at ss_cold, 298 ps at sf_cold and 306 ps at fs_hot, and the
       idle write-driver gate stays below 19 mV (review run of the pattern's first writes).
     - ``pattern`` at every corner.
   * - R4
     - The NOR that closes the row loads the last slow stage and ENG, so the wordline opens later: access
       rose by 79 ps at ss_cold (3.522 to 3.601 ns) and 49 ps at sf_cold (accuracy bench, review run).
     - minor
     - Kept. The access stays far inside 5 ns, and the same delay widens WLB's lead over WL from 0.26 to
       0.33 ns at ss_cold. Q is valid at least 1.10 ns before precharge starts at ss_cold, every written
       cell flips within 0.56 ns of WWL rising, and an ENG pulse shorter than the slow chain now opens
       no row at all.
     - ``read_access``, ``wlb_before_wordline``, ``write_release_order`` (pattern bench at every corner).

Review of the sense bench and the documented supplies
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The lone-column sense bench doubled the margins. Read through the top level, a one missed at ss_cold.
     - serious
     - Top-level sense bench, reference access devices at 0.3 um. A zero at sf_cold is tightest, and
       RREF's load sets it.
     - ``sense_margin_one``, ``sense_margin_zero``.
   * - S2
     - Reads with VDD 10 % below VDDA, a heavier Q load and columns at their drawn width were allowed or
       left unstated.
     - minor
     - Datasheet, README and pending list state the supply skew, the Q load and the 4 um wire estimates.
     - documents only.

Departures from the plan
------------------------

These changed the plan's block ports. Each was checked against the cases above.

- row_decoder has an enable input (EN, driven by ROWEN from access_timing) and access_timing a ROWEN
  output. WLB follows the selected row, so without the enable a row read over and over would keep NI off
  for many cycles, and a stored zero would float the whole time (the DR8 drift, but over several cycles).
  ROWEN opens with the access window and closes after precharge has started, so WLB rises once every
  access, after WL and precharge in the order of DR1.
- wl_driver takes WLB from SEL alone. WLB falls when the row is selected, before WLE opens the wordline,
  and rises when ROWEN closes. It is high in standby because GO, and so ROWEN, is low.
- precharge_write has a VDDA port, so its PMOS n-wells sit on VDDA like every other n-well of the column.
- The release order of DR1 is timed from a replica row (the same NAND, driver, wire and gate load as a
  row), not from the enable itself. A first cut timed from the enable released precharge while a loaded
  wordline was still high and lost a written zero (doc/failures.rst).
