Bench cost
==========

Time of one ngspice run on this machine's 8 cores while other runs shared them, from the run folders of
the CI run of commit 34e03b6 (``.ci/run`` on a clean clone, gear integration in the whole-macro decks).
Each run is one thread, so its wall time is its CPU time. A model sweep of about 10 CPU minutes ran
beside the first ten minutes of that CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Notes
   * - pattern
     - 5 corners
     - 35.1 to 38.1 min each, 183 min in all
     - 72 cycles in march order and a 24 ms sleep at a 2 us maximum step
   * - sense
     - 150 samples
     - 20.4 to 24.7 min a corner, 111 min in all
     - two reads and 16 bisection runs a sample, 30 to 65 s
   * - standby
     - 5 corners
     - 5.1 to 5.5 min each, 27 min in all
     - 15 ms at a 10 us step, gear
   * - hold
     - 500 samples
     - 3.4 to 3.9 min a corner, 18 min in all
     - one column, about 2 s a sample
   * - read
     - 5 corners
     - 3.0 to 4.3 min each, 18 min in all
     - 9 cycles of the whole macro
   * - power
     - tt
     - 8.6 min
     - 23 cycles of the whole macro
   * - model
     - 5 corners
     - 0.8 min each, 4 min in all
     - device tables, two operating points, a 40 ns wake and the sequencer's 160 ns
   * - write_margin
     - 100 samples
     - 4.1 min in all
     - one cell, 22 short runs a sample
   * - seq, seq_flow
     - once each
     - under 1 min
     - Icarus on RTL and gates, and the OpenROAD flow of sram_ctrl on 2 threads
   * - planted faults of pirstandbyram.toml
     - 2
     - about 4 min
     - the sequencer bench, and 100 hold samples at ff_hot
   * - column (signoff/column.toml)
     - 5 corners and 2 faults
     - under 1 min
     - DRC, LVS and extraction take 15 s

The simulations add up to about 380 CPU minutes, and the CI run took 50 minutes of wall time, set by
the longest pattern run (38 min at ss_cold) behind the pytest suite and the column configuration.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - pattern: march order with 72 cycles and vector tables, in place of about 120 cycles
     - 51 min at tt, 55 at ss_cold (schematic column, 15 ms sleep)
     - 26 min at tt, 28 at ss_cold (extracted column, 10 ms sleep)
   * - sense: 20 ps read step, 8 bisection steps instead of 9
     - 47 s a sample at ff_hot
     - 34 s a sample with 7 steps, about 37 s with 8 (same sample, same machine)
   * - standby, read, hold
     - 24, 3 to 4.5 min and 3 to 4 s
     - 4.5 min, 2.3 to 3.1 min and about 2 s

The aims are not met. CI on 8 cores takes about 50 minutes against 30, and its simulations about 380 CPU
minutes against 180, so a machine with 2 cores would not finish CI within its 120 minutes. The pattern
bench alone is 35 to 38 CPU minutes a corner against its 15-minute budget: each of its 72 cycles costs
about 800 Newton iterations of the 4,300-transistor macro at 20 to 30 ms each, and the sleep adds 12,000
time points at its 2 us step. A larger step during the sleep stopped on a timestep too small with
trapezoidal integration (doc/failures.rst). The miss stands in signoff/pending (ci_time).
