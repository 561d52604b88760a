Bench cost
==========

CPU time of one ngspice run, on this machine's 8 cores while other runs shared them, so each figure is an
upper bound for an idle core. Schematic netlists, ``signoff sim`` or the same deck run directly.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Notes
   * - pattern
     - tt
     - 51 min (transient 3061 s)
     - 95 000 Newton iterations, 15 ms sleep at a 2 us maximum step
   * - pattern
     - ss_cold
     - 55 min
     - 105 000 Newton iterations
   * - read
     - each corner
     - 3 to 4.5 min
     - 9 cycles of the whole macro
   * - power
     - tt
     - about 5 min
     - 23 cycles of the whole macro
   * - standby
     - each corner
     - 24 min at a 1 us maximum step, 5.7 min at 10 us
     - the 10 us step gives the same figures to every printed digit at ss_cold and ff_hot, so the bench
       uses it
   * - hold
     - each sample
     - 3 to 4 s
     - one column
   * - sense
     - each sample
     - 45 to 55 s
     - two reads and 18 bisection runs of one column with the timing path

CI on a clean clone (8 cores, ``make test``) took about 55 minutes: pytest 27 s, and 2986 s for the
spec check, in which the five pattern corners ran side by side with transient times of 2431 s (fs_hot) to
2805 s (ss_cold).

The pattern bench is over its budget of 15 minutes of one core by about three and a half times. Device
evaluation takes 95 % of the time: the macro holds about 4,300 PSP transistors (cells 1,792, sram_ctrl
about 700 in kit cells, periphery and the standby reference column the rest), each Newton iteration costs
25 to 30 ms, and the 120 cycles of the run need about 100,000 iterations. Trapezoidal integration with KLU
took 25 % fewer iterations than gear on the read bench with the same access time within 0.04 ns, so every
whole-macro bench uses it. CI runs the five pattern corners side by side, so the wall time of the pattern
rows is about one hour on 8 cores. On a machine with 2 cores the whole CI run would exceed its two hours.
