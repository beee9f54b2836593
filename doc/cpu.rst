CPU by bench
============

CI runs all of ``signoff run`` on both configurations in ``signoff/``. A machine of this kind may
have only 2 cores, where ``.ci/run`` must still end within 120 minutes, so the CPU minutes of
``make test`` are the budget that matters (240 aimed at), and on 8 cores the run should end within
60 minutes with no single run over 30. ``.ci/run`` prints the CPU minutes of ``make test``, and
``make test`` prints a table by bench from ngspice's own ``rusage all`` block, which every deck
prints after its run (``tools/cpu_table.py``: Newton iterations of the operating point and of the
transient, time points, rejected points and elapsed time of each one-thread run).

Where the time goes
-------------------

A whole-macro run spends about 78 % of its time evaluating devices: about 30 ms a Newton iteration
for the 27629 equations of the macro with the extracted column, 5.3 iterations a time point and
about 150 time points a 20 ns cycle, of which a fifth are rejected by the truncation error (a larger
iteration limit rejected exactly as many, run lead_s2_itl_tt). The cost therefore follows the number
of simulated cycles. Solver options are no way out: device bypass, a looser abstol or vntol and
``uic`` each moved a figure by more than 1 % (doc/failures.rst, "CI budget").

The operating point was the other large item. The cold corners need gmin stepping, because plain
Newton iteration from zero diverges there, and ``.ic`` made each iteration of it about 0.48 s instead
of 16 ms, since ngspice clears each held node's row of the matrix with a search over every equation
(runs before_retention_sf, opx_ret_sf_opgmin). The standby, retention and power benches now hold
their cells through 1 S behavioural sources that let go 10 ps into the run.

Memory bounds how many runs go at once. A whole-macro run holds about 3.55 GB from its start and a
column run about 1.42 GB, because the kit's models are expanded for every device. ``make test`` runs
the two configurations side by side, four runs of the macro configuration and two column runs, which
is 17.0 GB when all four are whole-macro runs. Within 16 GB, one configuration after the other
(eight column runs, then four) would take about 107 minutes on 8 cores by the figures below.

One run of each bench
---------------------

Each figure is one profiled run with other runs beside it on the same 8 cores (elapsed minutes of a
one-thread run, which is its CPU). "Before" is the design as it landed with the retention mode,
"after" is the present benches.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Runs in CI
     - Run
     - Operating-point iterations
     - Transient iterations
     - Time points (rejected)
     - CPU minutes
   * - macro, tt, before
     - 5
     - before_macro_tt
     - 62
     - 55660
     - 10526 (2256)
     - 21.2
   * - supply steps (bounce), tt, before
     - 5
     - cm_b_old_tt
     - 62
     - 13512
     - 2604 (543)
     - 5.6
   * - macro with the supply steps and four all-zeros reads, tt, after
     - 5
     - cm_final_macro_tt
     - 62
     - 68602
     - 12996 (2793)
     - 27.9
   * - the same at ss, ff, sf, fs, after
     -
     - m15_macro_C
     - 2379, 68, 869, 94
     - 70303, 69844, 74552, 66239
     - 12880, 13377, 12723, 12626
     - 27.4, 27.1, 28.6, 25.4
   * - column, tt, before and after (unchanged)
     - 45
     - before_column_tt
     - 5521
     - 17866
     - 3459 (697)
     - 3.2
   * - column, ss and sf
     -
     - cpuc_before_ss, cpuc_before_sf
     - 799, 2452
     - 17791, 19539
     - 3300, 3410
     - 2.7, 3.1
   * - retention, sf, before
     - 5
     - before_retention_sf
     - 1899
     - 19211
     - 3863 (560)
     - 24.9
   * - retention, sf, after
     -
     - ops8_ret_sf
     - 1749
     - 19287
     - 3895 (578)
     - 8.9
   * - retention, tt, before and after
     -
     - ops_before_ret_tt, ops8_ret_tt
     - 57, 1898
     - 17839, 17976
     - 3894, 3929
     - 7.3, 8.1
   * - standby, ff, before
     - 2
     - ops_before_leak_ff
     - 811
     - 2011
     - 680 (0)
     - 8.4
   * - standby, ff, after
     -
     - ops_leak_ff
     - 2152
     - 2034
     - 691 (0)
     - 2.1
   * - power, tt, before
     - 1
     - ops_before_power_tt
     - 62
     - 20845
     - 4014 (731)
     - 8.7
   * - power, tt, after
     -
     - ops_power_tt
     - 2659
     - 10548
     - 2109 (365)
     - 5.4

The power bench holds the checkerboard through its operating point and writes only the last word
before its ten measured cycles, so its transient is 571 ns instead of 871 ns. The merged macro bench
makes every read and write of the old macro and supply-step benches in 86 cycles against 71 and 17,
so it saves one operating point, one netlist expansion and the supply-step bench's own writes, and
adds the four back-to-back reads of the all-zeros word.

CI totals
---------

.. list-table::
   :header-rows: 1

   * - Clean-clone CI
     - Wall time of ``make test`` on 8 cores
     - CPU minutes
   * - commit 274a4d9, before (the clean clone of the review of the standby and retention landing)
     - 6473 s
     - 522
   * - commit e30b5ef, after (clean clone, empty HOME, shared/ beside it)
     - 3628 s
     - 357.8

In that run ngspice's own table gave the column bench 117.2 minutes over its 45 runs (longest 3.9),
the macro bench 135.0 over five (longest 28.3), the retention bench 43.2, the retention noise margin
6.5, the offset bench 6.4 (with its fault's 40 runs), power 6.1, the retention level 3.8 and the
standby bench 3.6; the rest of the 357.8 minutes went to the model, window, reference, sequencer and
flow commands, DRC, LVS and extraction, which print no rusage block.

What stays over the budget
--------------------------

The five whole-macro corners take about 136 CPU minutes and the 45 column runs about 130, against
the 240 aimed at for the whole of CI, and neither can lose a corner, sample, read or row. The
column bench's 16 writes through the control are two thirds of its time points, but the two
attempts to set the cells through a bench-driven write port either hung at sf or read kinder than
the column left idle (doc/failures.rst). What would close the gap is a column bench whose first read
sees the same state of the floating tail and gate-stack nodes as after the writes, with an operating
point that every mismatch sample finds, and a cheaper way to the whole-macro corners than 86 cycles
of device evaluation. signoff/pending (ci_time) carries the figures.
