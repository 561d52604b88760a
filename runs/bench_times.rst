Bench cost
==========

CI must finish within its 120 minutes on a machine with 2 cores. The budget of the plan is 205 CPU
minutes of simulation and 105 minutes of wall time on two cores before deep standby. The CI run of
commit f015630 ran ``bash .ci/run`` on a clean clone with an empty HOME on eight cores and passed in 66
minutes (3969 s). Its pytest took 1 minute and signoff/column.toml under 1 minute. signoff ran the five
pattern runs side by side with three sense runs, then the rest of the sense samples, hold, standby and
the others. Each ngspice run is one thread, so a run's wall time, taken from the files of its run folder,
is its CPU time, on a machine that held eight to ten runs at once (two of them review runs outside CI for
part of the time). No two-core run of this commit was made.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Budget
     - Notes
   * - pattern
     - 5 corners
     - 198.8 min (tt 40.4, ss_cold 41.3, ff_hot 38.9, sf_cold 40.5, fs_hot 37.7)
     - 137
     - 74 cycles in march order and a 24 ms sleep, 48,200 to 53,500 Newton iterations; the read figures at
       every corner and the power window at tt
   * - sense
     - 150 samples
     - 211.2 min (about 84 s a sample, 2.1 min at most)
     - 18
     - the top level with sixteen extracted columns, reading row 6 and then row 5 one period later, 16
       search runs on each of two sense amplifiers alone
   * - standby
     - 7 runs
     - 17.4 min
     - 16
     - five corners and the two runs with VDD 10 % below and above VDDA at ff_hot, reltol 1e-4
   * - hold
     - 500 samples
     - 28.0 min
     - 21
     - one column, mostly parsing the deck and the models
   * - model, write_margin, seq, seq_flow, d_hold
     - 5, 100, 1, 1 and 5
     - 17.4 min (6.6, 5.1, under 0.1, 1.2 and 4.5)
     - 13
     - device tables and operating points; one cell; Icarus; the OpenROAD flow; sram_ctrl alone
   * - planted faults of pirstandbyram.toml
     - 2
     - about 3 min (170 s)
     - (above)
     - one standby run at ff_hot and the sequencer bench
   * - column (signoff/column.toml)
     - 5 corners and 2 faults
     - under 1 min with DRC, LVS and extraction, and the faults
     -
     - from the check times that signoff printed

The simulations of this CI run add up to about 476 CPU minutes, against the budget's 205. The sense bench
takes 211 of them. Each of its samples simulates the top level of about 3,400 transistors for 1.3 periods
and its operating point, where the lone column of the earlier bench took about 8 s a sample. A machine
with 2 cores would need about 240 minutes, twice CI's 120, so the miss stands in signoff/pending
(ci_time). On 8 cores the five pattern runs go side by side with the sense samples and CI takes about an
hour. The pattern runs took about 46 ms a Newton iteration here, on a machine with more runs than cores.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - read and power benches folded into the pattern (one whole-macro run a corner)
     - read 15.4 and power 9.0 CPU minutes in the run of f721c37
     - the pattern's own reads and alternating element, about 3 more cycles
   * - host input kit buffers (23, 100 transistors) replaced by PWL sources through 300 and 2000 ohm
     - 55,690 Newton iterations for the pattern at tt (71 cycles)
     - 52,551 at tt with 74 cycles (pattern before the power cuts), 51,098 after them
   * - sense: both polarities in one ngspice session, stored data held by sources released at the first
       step in place of ``.ic`` and a ``reset``
     - the read deck parsed twice a sample (the reset re-parses it, 1.2 to 1.4 s)
     - parsed once, every figure of 20 samples at tt and ss_cold unchanged
   * - standby: reltol 1e-3 in place of 1e-4 (not kept)
     - 7 runs at reltol 1e-4
     - three of seven runs stopped on a timestep too small in sram_ctrl's cells (doc/failures.rst)
   * - standby: CLK starts low and the host drives through a source resistance
     - four kit buffers, CLK high in the first operating point
     - same figures to the last digit at all seven runs
   * - d_hold bench added
     -
     - about 75 s a corner under load
   * - sense: the top level after a full access cycle in place of one column from its operating point
     - about 21 min for 150 samples, the other columns as gate-only kit devices
     - 211.2 min for 150 samples (CI run of f015630)

Each figure before and after comes from runs on the shared machine, so the iteration counts compare and
the times only roughly.

Where the whole-macro time goes
-------------------------------

The pattern bench evaluates about 4,300 transistors at every Newton iteration: the macro's (16 columns
of 164, sram_ctrl with its two clock gates, row_decoder 188, the wordline drivers 224, access_timing and
the switch driver 9), the standby reference column (164) and the 17 kit buffers that load Q and READY
(68). The reference column proves the sleep settled and the buffers give the outputs their load. An
iteration costs about 30 ms on a quiet core and up to twice that while more runs than cores share the
machine.

In the read deck at tt 89 % of ngspice's time was device evaluation (matrix load 225.8 of 252.8 s) and
6.5 % factorisation, so a run costs its transistors times its Newton iterations. About 150 points were
accepted in an access cycle, clustered at the clock edges and at the access events. Raising itl4 to 20
or 40 changed no count, so the rejected points were truncation-error rejections, not Newton failures.

Options tried on the read deck at tt and not kept:

.. list-table::
   :header-rows: 1

   * - Option
     - Iterations
     - Effect on the figures
   * - none (gear, reltol 1e-3, trtol 7)
     - 5,738
     -
   * - trapezoidal integration
     - 4,387
     - access 130 ps later (2.28 against 2.15 ns)
   * - trtol=14
     - 4,703
     - edges within 17 ps, but the pattern at ss_cold stopped on a timestep too small at the reset release
   * - trtol=25
     - 4,138
     - write release 150 ps earlier
   * - abstol=1e-10
     - 5,747
     - none
   * - vntol=1e-5, 1e-4
     - 5,448, 5,352
     - under 4 ps

The pattern bench's 24 ms sleep runs at a 100 us step limit with gear integration (about 1,600 iterations
for the sleep at ss_cold, against about 37,000 at 2 us, with the same rails and wake).
