Bench cost
==========

CI must finish within its 120 minutes on a machine with 2 cores, so every simulation that it runs must
add up to at most 180 CPU minutes. The table gives each bench's cost in the two-core CI run of commit
f721c37 (``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME). signoff ran two
simulations at a time on the two cores, and each ngspice run is one thread, so a run's wall time, taken
from the files of its run folder, is its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Budget
     - Notes
   * - pattern
     - 5 corners
     - 26.1 to 29.8 min each, 140.5 min in all
     - 100
     - 71 cycles in march order and a 24 ms sleep at a 100 us step limit, about 56,000 Newton iterations
   * - sense
     - 150 samples
     - 8 to 19 s a sample, 24.6 min in all
     - 25
     - two reads of the column through its access path, 16 search runs on the sense amplifier alone
   * - standby
     - 7 runs
     - 3.0 to 3.8 min each, 24.2 min in all
     - 8
     - five corners and the two runs with VDD 10 % below and above VDDA at ff_hot
   * - hold
     - 500 samples
     - 2.6 s a sample, 21.3 min in all
     - 15
     - one column, mostly parsing the deck and the models
   * - read
     - 5 corners
     - 2.8 to 3.3 min each, 15.4 min in all
     - 15
     - 8 cycles of the whole macro
   * - power
     - tt
     - 9.0 min
     - 9
     - 23 cycles of the whole macro
   * - model, write_margin, seq, seq_flow
     - 5, 100, 1 and 1
     - 5.2, 4.2, under 0.1 and 1.0 min
     - 8 with the faults
     - device tables and operating points; one cell, 22 short runs a sample; Icarus; the OpenROAD flow
   * - planted faults of pirstandbyram.toml
     - 2
     - 3.2 min (194 s with their builds)
     - (above)
     - one standby run at ff_hot (451.2 pA/bit against 300) and the sequencer bench
   * - column (signoff/column.toml)
     - 5 corners and 2 faults
     - 100 s with DRC, LVS and extraction (21 s) and the faults' builds
     -
     - from the check times that signoff printed


The simulations add up to about 250 CPU minutes against the 180 of the budget, so the budget is not
met. The CI run took 128.7 minutes of wall time on the two cores (2:08:41), against the 120 minutes of
CI and the aim of 100, and 251.8 CPU minutes in all (14,944 s of user and 161 s of system time for the
whole process tree, from ``/usr/bin/time -v``). signoff ran the five pattern runs first, two at a time,
and they alone took 87 minutes of the wall time. On 8 cores the longest pattern run, 30 minutes, sets
the floor of CI's wall time.

Against the CI run of 34e03b6 (about 380 CPU minutes), the sense bench fell from 111 to 25 minutes and
the pattern bench from 183 to 141. The pattern is now set by its cycles rather than its sleep. Its
71 cycles are about the least that write and read both patterns in all 16 words through a reset and a
sleep, and each costs about 780 Newton iterations of 4,398 transistors at 30 ms each on a quiet core.
The miss stands in signoff/pending (ci_time).

Where the whole-macro time goes
-------------------------------

The pattern bench evaluates 4,398 transistors at every Newton iteration: the macro's 4,066 (16 columns
of 164, sram_ctrl 848, row_decoder 188, the wordline drivers 224, access_timing 173 and the switch
driver 9), the standby reference column (164) and 42 kit buffers of the host and the output loads (168). Only the reference column and the buffers prove nothing about the macro,
8 % of the devices, and both are needed by the bench (the reference proves the sleep settled, and the
buffers give the inputs real edges and the outputs their load). An iteration costs about 30 ms on a
quiet core (the pattern runs of the two-core CI) and 30 to 35 ms while eight runs share the machine.

The read bench at tt, 9 cycles before the changes below, took 5,738 Newton iterations: 318 for the first
operating point and 5,420 over 1,200 time points, 246 of them rejected. A time point took 4.5
iterations. About 150 points were accepted in an access cycle, clustered at the clock edges and at the
access events (20 in the first 0.5 ns after the rising edge). Raising itl4 to 20 or 40 changed no count,
so the rejected points were truncation-error rejections, not Newton failures.

The pattern bench's 24 ms sleep cost about 37,000 of its 80,000 iterations at a 2 us step limit. A short
deck at ss_cold (10 cycles, then the same sleep) took 9,496 iterations with a 20 us limit and 7,590 with
100 us, about 3,500 and 1,600 for the sleep, with the same rails to the last digit (drift 0.16 mV,
distance to the reference column 0.28 mV, cell voltage 0.5035 V) and the same wake (33.58 ns). Gear
integration takes the long steps that the trapezoidal rule did not.

Options tried on the read bench at tt and not kept:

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

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - pattern: sleep step limit 2 us to 100 us
     - about 37,000 iterations for the 24 ms sleep
     - about 1,600 (short deck at ss_cold, same figures)
   * - pattern, read, power: reset of one cycle instead of two
     - 72, 9 and 24 cycles
     - 71, 8 and 23 cycles
   * - pattern, read, power: CE, WE, A and D change with the falling edge instead of 2 ns after it
     - read bench 5,712 iterations at tt
     - 5,270, with every figure within 15 ps
   * - pattern: D held through reads
     - 59,139 iterations at tt, 60,955 at ss_cold (with the falling-edge inputs not yet in)
     - 55,690 and 56,776 with both changes, wake 33.75 ns at ss_cold both times
   * - sense: offset search on the extracted sense amplifier alone, in a second ngspice process with the
       read's mismatch draw, and each read ended once Q has flipped
     - 55 to 72 s a sample (16 search runs of 2.7 to 4.6 s, about 720 iterations each, and two reads of
       5 to 7 s)
     - 8 to 18 s a sample (16 search runs in 1.1 s, two reads of 3.1 s, 2.3 s parsing the read deck twice)
   * - standby: 100 us step limit in the settled sleep, three falling clock edges instead of six
     - 2,415 time points and 7,538 iterations at ff_hot
     - about 704 time points and 3,040 to 3,528 iterations
   * - hold: half the points in the butterfly sweeps (not kept)
     - 17.0 CPU s for 6 samples at ss_cold
     - 16.6 s, SNM within 0.1 mV, so the cost of a sample is in parsing the deck and the models
   * - planted fault wide_lower_switch caught by the standby row instead of the mismatch-mean row
     - 100 hold samples at ff_hot
     - one standby run at ff_hot (451.2 pA/bit against 300)

Each figure before and after comes from runs on the shared machine, so the iteration counts compare and
the times only roughly.
