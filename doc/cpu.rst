CPU by bench
============

CI runs all of ``signoff run`` on both configurations in ``signoff/``, and a machine of this kind
may have only 2 cores, where ``.ci/run`` must end within 120 minutes. The CPU minutes of
``make test`` are therefore the budget that matters, not the wall time on 8 cores. ``.ci/run``
prints them at its end, from the user and system time of every process that ``make test`` waited
for, ngspice runs included.

The table gives the CPU of one run of each bench, as measured with ``/usr/bin/time`` around
``signoff sim`` (user and system time) on this machine with other runs beside it, and the runs that
CI makes of it. "Last CI" is the clean-clone run of the design before the hvt devices and the
retention mode, as its log was read then.

.. list-table:: CPU minutes by bench
   :header-rows: 1

   * - Bench (configuration)
     - Runs in CI
     - One run, now (run)
     - In CI, now
     - Last CI
   * - column (column)
     - 45: 5 corners, 20 mismatch samples at ss and at sf
     - 2.9 at tt (h1_old2_column_tt)
     - about 120
     - 118
   * - macro
     - 5
     - 26.7 (r7_macro, five side by side)
     - about 130
     - 109
   * - bounce
     - 5
     - not measured again
     - about 30
     - 30
   * - retention
     - 5
     - 11.2 at ff (r5_retention_ff), before the last trim of its reads; the sf run took over
       24 minutes in two runs, one of them in the clean-clone CI of commit bda4ea0
     - 60 to 80
     - -
   * - retention_level
     - 5
     - 0.5 to 0.7 (ret2_retention_level_C)
     - 2.9
     - -
   * - retention_snm
     - 150: 30 samples at 5 corners
     - 0.07 to 0.09 (ret2_retention_snm_C)
     - 9.4
     - -
   * - leakage (standby)
     - 2: ff and tt
     - 2.2 at ff (r5_leakage_split_ff, the same schedule split by block)
     - about 4.5
     - 6
   * - power
     - 1
     - not measured again
     - under 11
     - 11
   * - window
     - 1, four cores
     - over 27 on one core (mdl_window_tt, stopped by its limit)
     - about 20
     - 20
   * - model
     - 1
     - 10.1 (mdl_model_tt)
     - about 10
     - 4
   * - offset, snm, reference, sequencer, sequencer_flow
     - 40, 150, 5, 1, 1
     - not measured again
     - about 11
     - 10
   * - faults (five)
     - one row each, at that row's corners
     - bleed_gates_on_ret 2.6 in all (fault_gates)
     - about 6
     - 2.5

What changed
------------

The retention figures share one whole-macro run a corner, which takes most of the new cost. It
waits 2 us twice, as the datasheet asks after RET falls, with steps of up to 5 ns while nothing
switches, and it reads four times while waking and once for each written word. The standby bench
now starts in SLEEP, so it needs no 1.5 us wait for VREF to rise and runs for 330 ns. The power bench
writes its fill at the 20 ns cycle and keeps its ten measured cycles at 50 ns.

A column bench that sets the cells through a bench-driven write port at a 3 ns slot took 0.61 of the
old run's CPU at tt, and would have brought the column configuration to about 72 CPU minutes. Two of
its mismatch samples at sf never found an operating point (doc/failures.rst), so the old bench stays.

What would reach the budget
---------------------------

The clean-clone CI of commit bda4ea0 used 478 CPU minutes and took 5855 s on 8 cores, against about
310 CPU minutes before. The total stays far over the 200 to 250 CPU minutes that a 2-core machine
allows (signoff/pending, ci_time). The largest items are the column configuration and the five whole-macro corners, and
neither can lose a corner, sample or pattern. What would close the gap, in order of size:

- The column bench with the bench-driven write port, once its two hung samples find an operating
  point (about 48 CPU minutes less). A .nodeset on the cells fixed one of the two.
- One whole-macro run a corner for the macro, bounce and retention benches together, which would
  share their writes and the operating point (about 30 CPU minutes less, estimated from the share
  of the writes in each bench).
- The retention bench's waits at a 10 ns step (about 5 CPU minutes less).
