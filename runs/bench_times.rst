Bench cost
==========

Time of one ngspice run on this machine's 8 cores while other runs shared them, from the run folders of
a CI run of ``make test`` on a clean clone (commit 26b1964, extracted column, 10 ms pattern sleep). That
run was stopped after 39 minutes of wall time, when every run but the last standby and write-margin
samples had finished, and its figures below are complete for every bench. Each run is one thread, so its
wall time is its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Notes
   * - pattern
     - 5 corners
     - 25.8 to 27.8 min each, 134 min in all
     - 72 cycles in march order and a 10 ms sleep at a 2 us maximum step
   * - sense
     - 150 samples
     - 17.3 to 23.9 min a corner, 97 min in all
     - two reads and 16 bisection runs a sample, 35 to 60 s
   * - hold
     - 500 samples
     - 3.4 to 3.8 min a corner, 18 min in all
     - one column, about 2 s a sample
   * - standby
     - 5 corners
     - 4.4 to 4.7 min each, 23 min in all
     - 15 ms at a 10 us step, gear
   * - read
     - 5 corners
     - 2.3 to 3.1 min each, 13 min in all
     - 9 cycles of the whole macro
   * - power
     - tt
     - 5.7 min
     - 23 cycles of the whole macro
   * - write_margin
     - 100 samples
     - 3.2 min in all
     - one cell, 22 short runs a sample
   * - column (signoff/column.toml)
     - 5 corners and 2 faults
     - under 1 min
     - DRC, LVS and extraction take 15 s

The simulations add up to 295 CPU minutes, and the run used 285 CPU minutes of user time in its 39
minutes. The pattern sleep is now 24 ms, because the drawn column's rails need about 20 ms at ss_cold,
which adds about 8 minutes to each pattern run (about 335 CPU minutes in all, and about 50 minutes of
wall time on 8 cores).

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

The aims are not met. CI on 8 cores takes about 50 minutes against 30, and its simulations about 335 CPU
minutes against 180, so a machine with 2 cores would not finish CI within its 120 minutes. The pattern
bench alone is 26 to 36 CPU minutes a corner against its 15-minute budget: each of its 72 cycles costs
about 800 Newton iterations of the 4,300-transistor macro at 20 to 30 ms each, and the sleep adds 12,000
time points at its 2 us step. A larger step during the sleep stopped on a timestep too small with
trapezoidal integration (doc/failures.rst). The miss stands in signoff/pending (ci_time).
