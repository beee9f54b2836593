Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below names the case that fails, how bad it is, what we changed, and the run or test
that now covers it. R1 to R13 come from the first review, R14 from a second reading of the plan,
and R15 to R23 from a review of the landed macro, which read every netlist, the benches, the
measurement script, the sign-off configuration and the pending list, and the waveforms of the first
two reads at ss and sf from a clean-clone CI run. R24 to R32 come from a review of the plan for the
retention mode and the standby current, and R33 to R35 from a review of the model, its benches and
a first use of the project on a fresh clone. R36 to R45 come from a review of the standby and
retention landing, which read the change and ran the column bench with mismatch at fs, and from a
fresh reading of the plan after it. R46 comes from whole-macro runs from power-up, which no committed
bench makes.
"Macro bench" is ``bench/macro.sp`` under ``signoff run``, which prints the named figures at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A pfet_01v8 mirror needs 1.1 to 1.3 V of VSG, so at 1.62 V and -20 C the diode node falls below
       the pair's common source. The pair acts as a switch and the tail drops out.
     - serious
     - Mirror in pfet_01v8_lvt (10/0.5). The mirror term is budgeted as dVT3 gm3/gm1.
     - Macro bench figures ``vds_m1_mv``, ``vds_m2_mv``, ``vds_cascode_mv`` and ``vds_source_mv``
       (least VDS in the sense window; the last is the tail source and its foot switch together) at
       every corner, and the offset row.
   * - R2
     - With RBL held 144 mV above VREF while the tail turns on, the pair rests fully steered and
       the mirror recovers too slowly, so a stored 0 is latched as 1 at ss.
     - serious
     - An equalising switch (EQ) shorts the pair's outputs from TAIL until 0.5 ns before LAT.
     - Macro bench figure ``pair_diff_mv`` (output difference at LAT, signed so that positive is
       the right decision), and the offset bench, which finds the trip point with a ramped RBL and
       the read's EQ and LAT timing.
   * - R3
     - The latch's share of the offset was computed with the static gain. At LAT the pair is still
       integrating (gain of 3 to 8), and logic-size latch inputs add about 13 mV.
     - serious
     - Latch inputs of 2 um by 1 um, counted in the pair's output capacitance.
     - Offset bench figure ``latch_offset_mv``, printed beside the total.
   * - R4
     - If one signal both enables the write drivers and raises WWL, the bitlines return high before
       WWL falls and the written row sees the 6T read-disturb state.
     - serious
     - A separate write-driver enable WDE that rises before WWL and falls after it.
     - Macro bench: every written word is read back, and ``wde_after_wwl_ns`` (WDE fall minus WWL
       fall, least of all writes) must stay positive at every corner.
   * - R5
     - The power and standby benches would start with unwritten cells, which can rest at their trip
       point and draw microamps each.
     - serious
     - Both benches write the checkerboard to every word before the measured window.
     - ``bench/power.sp`` and ``bench/leakage.sp``.
   * - R6
     - A circuit fault aimed at a macro row would rerun the 71-cycle macro bench at five corners.
     - serious (partly upheld)
     - Circuit faults are to aim at the offset and model rows. Decks save only the nodes they
       measure and use KLU.
     - The CI log prints the time of ``make test``. The planted faults are not built yet and stand
       in ``signoff/pending``.
   * - R7
     - The kit's skewed sections are named the other way round from the usual reading.
     - minor
     - Corners are named by their shifts. sf at -20 C bounds the mirror headroom and fs at 85 C
       the write.
     - The locked corner list.
   * - R8
     - A transparent output latch clocked by LAT would close on the edge that resets the sense latch.
     - minor
     - A set-reset latch (``hinread_qlatch``) driven by the sense latch's two outputs.
     - Macro bench reads.
   * - R9
     - 16 pairs draw charge from VREF when they turn on. Too little decoupling lets VREF dip, too
       much breaks 1 us settling at code 7.
     - minor
     - About 5 pF on VREF, the dip charged to the stored-0 side.
     - Macro bench figures ``margin_mv`` (both data states) and ``vref_error_mv`` (VREF against
       the ideal tap at LAT), and the settle bench.
   * - R10
     - The sense margin budget used the 40 mV step of 1.8 V. At 1.62 V a step is 36 mV.
     - minor
     - Budget at 1.62 V.
     - Macro bench ``margin_mv`` at ss, sf and fs.
   * - R11
     - Settling after a REF change or SLEEP exit was never simulated.
     - minor
     - The settle bench steps REF 3 to 0 to 7 and drops SLEEP, and reads after a 1 us wait.
     - ``bench/settle.sp`` (make settle, outside CI, no row). At tt every read after a wait was
       right and VREF was within 10 mV of the ideal tap at LAT (run fourth_settle_tt). The reference
       bench then measured the time to a quarter step at every corner, 1410 ns after REF 0 to 7 and
       1438 ns after SLEEP at ss (run ref_reference), and the rows reference_settle_code and
       reference_settle_sleep hold both to the 2 us wait of the screen and the datasheet.
   * - R12
     - The sequencer's result pins could not show a gap, and REF was left at 7.
     - minor
     - The screen has a gap flag and puts back the code that was applied before it, with busy held
       through one more settling wait.
     - ``rtl/hinread_screen.sv`` and its testbench, rows sequencer_bench and sequencer_reset (run
       seq_A1).
   * - R13
     - window_match at tt passes unless the model errs by about 40 % of the RBL swing.
     - minor
     - The row stays. The window bench writes RBL - VREF at LAT for every code from the model and
       the transistors, and judges a second column whose RBL leaks through a bench resistor, so
       that its lower window edge falls inside the codes.
     - Window bench, row window_match: plain column 0 codes apart, stressed column 1 (transistors
       4 to 7, model 3 to 7, run win_window4).
   * - R14
     - VDD falls from 1.98 to 1.80 V 5 ns before CLK. The precharged RBL follows at once, but VREF
       sits behind 5 pF and at least 14.6 kohm (73 ns), so a stored 1 reads as 0.
     - serious
     - VREF is decoupled through 5 pF of MIM to a plate node. A PMOS switch ties the plate to VDD
       while PRE_B is low, so VREF follows a step at once, and the plate floats on 9.5 pF to VSS
       while sensing, so VREF then holds against VSS like the floating RBL.
     - The supply-step reads at the end of ``bench/macro.sp`` (``bench/bounce.sp`` until they were
       merged into it), rows supply_step_function and supply_step_margin of the project's own
       configuration, with 180 mV steps 5 ns before CLK and inside the sense window at every corner.
   * - R15
     - Access at ss was 5.46 ns against 6 ns before any wiring. A stored 0 takes RBL 80 mV below
       VREF about 0.2 ns after RWL rises, yet EQ fell 1.4 ns and LAT 2.0 ns after RWL, and LAT
       carries about 165 fF with 210 to 270 ps edges.
     - serious
     - EQ and LAT two delay stages earlier (taps 2 and 3). Access on the schematic with estimated
       wire loads is 4.42 ns at ss and 2.82 ns at tt (timing bench, runs fifth_timing2). The edge
       table is in doc/timing.rst. PRE_B stays one stage after tap 0, because releasing it earlier
       brought the stored-1 margin down to 83 mV at ss and sf. The LAT driver's comment still
       claims 30 to 60 fF; its edges are those of the run above.
     - Rows read_access, sense_margin and function on the extracted column at every corner; the
       timing bench (``make timing``) prints the same figures in a few minutes.
   * - R16
     - With EQ high and the pair steered by the precharged RBL, the outputs differed by 180 mV at ss
       and 35 mV at tt (taken at RWL rise), because both sides of the equaliser had little drive at
       an output common mode near 1 V.
     - serious once EQ moves earlier
     - Equaliser of two pfet_01v8_lvt 4/0.35 and an nfet 2/0.15: 9 mV (tt), 17 mV (ss), 28 mV (sf),
       9 mV (ff), 7 mV (fs), runs fifth_timing2 and fifth_timing2_ff.
     - Figure ``eq_diff_mv`` of the macro and timing benches (largest at RWL rise over the reads and
       probed columns).
   * - R17
     - VREF at LAT sat 20 mV (tt) to 41 mV (sf) below its tap, up to 1.1 ladder steps, although it
       held within 0.2 mV between reads. It fell as the 16 tails turned on (about 5 mV, plate tied
       to VDD, 5 pF holding VREF) and again while the pairs of stored-0 columns steered to M2 (about
       13 mV on the all-zeros word, plate floating, 3.3 pF left in series).
     - serious, since the code is also the production margin screen
     - Three recorded attempts, on the timing bench at tt: (1) the plate hold capacitor tripled to
       about 28 pF, 17.0 mV against 18.1 mV (runs fifth_vrefA1, fifth_timing2); (2) with it the
       coupling MIM doubled to 10 pF, 9.4 mV (run fifth_vrefA2_tt); (3) with both, a 2.8 um by 2.8 um
       MIM from TAIL to VREF, which gives back the charge that the falling common sources take,
       5.9 mV on the schematic (run fifth_vrefA3_tt). The third is built. On the extracted column
       the macro bench, which judges the row, gives 8.1 mV (tt), 6.6 mV (ss), 9.0 mV (sf), 9.97 mV
       (ff) and 6.6 mV (fs) (runs fifth_macro_C), so the row is met, but with 0.03 mV to spare at ff.
       The timing bench's all-zeros word, where the steering of 16 pairs remains, gives 10.0 mV (sf)
       and 10.5 mV (ff) (run fifth_vref_ext2), and the crossing at ff, 1.98 V and -20 C 10.4 mV, so the
       model must carry the measured droop. The coupling capacitor and plate cost about 2,500 um2 more MIM, and VREF
       settles more slowly: 1 us after a change to code 7 it is within 9.6 mV of its tap at tt but
       20 mV at ss, where it was within 10 mV before (settle bench, run fifth_settle). Every read
       after the wait was right.
     - Project row vref_droop (macro bench), and the settle bench for the slower settling.
   * - R18
     - The offset budget predated the present tail and set the geometry terms to zero, and the
       offset bench raised RWL 0.5 ns after TAIL where the macro takes 0.8 to 0.9 ns.
     - minor
     - The budget is worked at the present operating point (17.6 uA a side, Vov1 112 mV, Vov3
       207 mV) with the threshold and current-factor mismatch of pair and mirror measured from
       fixed-seed pairs of each device, and with the weight that the bench gives each share. It
       gives 5.71 mV against the bench's 5.52 mV (3 % apart). The bench takes its edges from the
       retimed macro at tt (doc/timing.rst). Three candidates for the 4 mV stretch row are recorded
       in the sizing note; none is built.
     - Row offset_sigma (40 samples, run off_offset_tt), tests of tools/offset_budget.py.
   * - R19
     - The in-window supply step landed 1.2 ns after CLK, mostly before PRE_B rose at ss, and never
       on the all-ones word.
     - minor
     - Steps now start 1.2, 1.8, 2.4 and 3.0 ns after CLK, which crosses the window from PRE_B to LAT
       at every corner (doc/timing.rst), in both directions, on the all-ones and all-zeros words.
     - Rows supply_step_function and supply_step_margin (supply-step reads of the macro bench).
   * - R20
     - With ``.tran 1n`` the read's edges are taken in 100 to 130 ps steps, and LAT moves by up to
       40 ps between identical reads.
     - minor
     - Compared on the timing bench against a 20 ps maximum step and a tighter truncation error
       (``trtol=1``). At tt on the schematic the default step gave access 2.818 ns against 2.714 ns
       (+3.8 %), write time 0.140 ns against 0.122 ns (+14 %) and stored-1 margin 182.9 mV against
       181.7 mV (+0.7 %) (runs fifth_timing2, fifth_stepFine2). At ss on the extracted column,
       against ``trtol=1``, access 4.71 ns against 4.51 ns (+4.5 %), write 0.302 ns against 0.261 ns
       and margin 134.5 mV against 139.0 mV (-3.2 %) (runs fifth_ext_timing_ss, fifth_ssTrtol1).
       ``trtol=1`` stays within 0.2 % of the 20 ps step on access and margin and 2.4 % on write time
       at tt, but takes 2.7 times the time points, which the CI budget cannot carry for the macro
       bench. The default step is kept: every error it makes lies on the side of the limit
       (longer access and write, smaller margin). The same holds for the default reltol of 1e-3: a
       floating stored 1 on the column bench read 124.1 mV at sf against 134.0 mV with reltol=1e-4
       (runs nb_column_sf, nb_column_tol_sf). Listed in ``signoff/pending`` as time_step.
     - This table and the pending row.
   * - R21
     - Text that no longer held: the headroom note said the losing side of the pair goes into
       triode while its table showed the winning M1 at 51 mV; the README said VREF holds through a
       step inside the window as the floating RBL does, while in the bounce run at sf RBL fell
       95 mV and VREF 72 mV; several figures of the sizing note came from decks that were not kept.
     - minor
     - The headroom note now says that the winning side's VDS shrinks and gives the least VDS of
       each device from the timing bench on the extracted column. The README says that a step in the
       window moves both inputs by different amounts and points to the bounce rows. Figures from
       decks that were not kept are removed or replaced by kept runs.
     - doc/sizing.rst, README.
   * - R22
     - Standby current was 17.6 uA at ff and 85 C against the 1 uA stretch row, not split by block.
     - minor
     - Split from one leakage run at ff (bench/leakage_split.sp, run off_leakage_split_ff): row
       decoder 6.4 uA, control 5.3 uA, sense amplifiers and precharge 3.9 uA, output latches 1.0 uA,
       cells 0.95 uA, ladder and bias 0.37 uA, write drivers 0.30 uA, 18.3 uA in all. Nearly all of it
       is pfet_01v8 of 0.15 um length sitting off. doc/standby.rst says what would reach 1 uA; nothing
       is changed yet.
     - Stretch row standby_leakage; the split bench runs by hand.
   * - R23
     - In a drawn array a stored-1 RBL floats beside columns whose RBLs fall 1.6 V about 0.8 ns
       before LAT. With 50 to 80 fF on RBL each fF of coupling costs 20 to 32 mV, and a column
       extracted alone carries none of it.
     - serious
     - Every RBL runs inside its own column between WBLB and a VSS line, and the sense amplifier's
       edge tracks carry VREF or a supply. Three abutted columns extracted together put 0.042 fF
       (left) and 0.164 fF (right) between the middle RBL and the other columns, under the
       0.5 fF budget (``make neighbours``, doc/layout.rst).
     - ``make neighbours``, and the checkerboard read with the victim in the middle at sf
       (doc/layout.rst, "Neighbour read").

   * - R24
     - RET raised 3 ns into a write at ss would reset the access flops, let WDE fall before WWL and
       leave the written row with both write bitlines high. RET between LAT and the latch's
       decision would leave the output latch a runt.
     - serious
     - SLEEP and RET gate only the access requests ahead of the access flops. The clock gate, ladder,
       bias and array header follow SLEEP_IDLE and RET_IDLE, copies that wait until the one-shot is
       idle (spice/hinread_control.spice).
     - Retention bench (``bench/retention.sp``): RET rises 1 ns after a write's clock edge and just
       after a read's LAT, every written word is read back after the wait, and Q must hold through
       the hold. Rows retention_function and retention_entry_write.
   * - R25
     - CLK left running in SLEEP clocks 22 registers and the clock tree, about 1 uA at 2.4 MHz and
       8 uA at 20 MHz, and nothing stops a write in SLEEP.
     - serious
     - The clock is gated at its input, and the internal clock is held high so every master stays
       closed. EN and WE sit on the lower device of the gating NANDs, so their toggling moves no
       internal node.
     - The standby bench (``bench/leakage.sp``) and the retention bench run CLK at 20 MHz with EN,
       WE, A and D toggling. Rows standby_leakage, standby_typical and retention_current.
   * - R26
     - An operating point cannot give the retention level at -20 C, where the array leaks under
       1 nA and gmin adds about as much, and cells set by .ic back-drive VDDA.
     - serious
     - A bleed of about 5 nA cold (a stack of twelve long lvt PMOS) sets the level above leakage and
       gmin. The level comes from a transient of the array and the retention block alone, at gmin
       1e-12 and 1e-15, with cells written before RET rises.
     - ``bench/retention_level.sp``, rows retention_level_gmin, retention_level and retention_settle
       (doc/retention.rst).
   * - R27
     - The benches already took about 310 CPU minutes, and whole-macro retention runs would add
       about 100.
     - serious, partly upheld
     - All retention figures share one whole-macro run a corner, the standby run is 330 ns long and
       the power bench writes its fill at the 20 ns cycle. The column bench does not set its cells
       through a bench-driven write port: two attempts were made, and the first hung at sf samples 4
       and 6 while the second read kinder than the old bench (doc/failures.rst), so the column bench
       still writes every word through the control. The total is measured in CI and tabled in
       doc/cpu.rst; what stays over the budget is in signoff/pending (ci_time).
     - ``.ci/run`` prints the CPU minutes of ``make test``; doc/cpu.rst.
   * - R28
     - About eleven rising edges between CLK and Q come from PMOS that are off when idle, and only
       0.19 ns separated the 4.81 ns access at ss from the 5.0 ns target.
     - minor
     - The timing bench was run at ss with the hvt devices before they were adopted. The delay
       line's first chain went from seven inverters to three and the predriver's NMOS was widened to
       win the time back (doc/timing.rst, "hvt devices").
     - Timing bench runs base_timing_ss, hvt_timing_ss and hvt4_timing_ss; read_access at every
       corner.
   * - R29
     - The clamp's worst corner was argued at ss and -20 C, while a diode drops most when hot at the
       low supply.
     - minor
     - The level is run at every corner and at ff with 1.62 V and 85 C. With the bleed stack the
       lowest level is 947 mV at ss and the hot low-supply points sit at 965 mV (fs) and 1014 mV
       (ff at 1.62 V).
     - Runs ret2_retention_level_C and ret2_retention_level_ff_v162 (doc/retention.rst).
   * - R30
     - A header of pfet_01v8 at 0.15 um would leak as much as the array from 7 to 15 um of width.
     - minor
     - The header is a 16 um pfet_01v8_hvt. Its off current is printed beside the array's.
     - ``bench/retention_level.sp`` prints both (at most 0.025 nA against 4.6 nA at ff).
   * - R31
     - The least of 30 samples sits near 1.9 sigma, while a lot of a thousand patches reaches about
       4.6 sigma, and the hold bench tied the bitlines to VDDA.
     - minor
     - The retention noise-margin bench holds the write bitlines at VDD, and ``tools/snm_tail.py``
       prints mean less 4.6 sigma of the 30 samples at each corner.
     - Row retention_snm; run ret2_snm (least of 4.6 sigma 228.0 mV at sf).
   * - R32
     - Measuring standby_leakage in retention would judge a locked row in a mode it does not name.
     - minor
     - standby_leakage stays in SLEEP. Retention has its own rows.
     - ``bench/leakage.sp`` (SLEEP only), ``bench/retention.sp``.
   * - R33
     - The ladder's enable sits at the bottom of the string, so in SLEEP the string and VREF float up
       to VDD, but the model took VREF to 0 V. A read 200 ns after a 10 us SLEEP at code 3 returned
       FFFF for 5555 on the model, where the circuit fails the stored 1s.
     - serious
     - The model takes VREF toward VDD in SLEEP and RET and back to its tap afterwards, with time
       constants characterised at each code from a SLEEP run of the ladder and bias.
     - Project row model_wake (model VREF against the transistor ladder after SLEEP falls) and
       ``tests/test_model_sleep.py``.
   * - R34
     - The model had no RET and let a read through in SLEEP or right after a wake.
     - serious
     - The model has RET with the macro's rules. An access in SLEEP or RET, or within 2 us of
       waking, gives X on Q and a warning, and an access already running completes.
     - ``tests/test_model_sleep.py`` (Icarus).
   * - R35
     - On a fresh clone with an empty HOME, ``make checkerboard`` and ``make test`` stopped at once
       because the column's GDS was not built and gdstk was only in the environment that
       ``.ci/run`` made.
     - minor
     - The Makefile makes the virtual environment from requirements.txt and the layout as
       prerequisites, and ``.ci/run`` calls ``make test`` alone.
     - ``.ci/run`` on a fresh clone.
   * - R36
     - CI ran 6977 s of its 7200 s on 8 cores, and a clean clone used 522 CPU minutes: the column
       configuration 178 in 45 runs, the whole-macro benches about 290, and operating points in gmin
       stepping for up to 24 minutes at the cold corners.
     - serious
     - Partly fixed. The operating points were found to be cheap once ``.ic`` was gone (R42). The
       macro and supply-step benches share one run a corner, and the standby, retention and power
       benches hold their cells through the operating point instead of by ``.ic``. The configurations
       run side by side in ``make test``. The column bench keeps its 16 writes through the control,
       because a bench-driven write port read kinder (doc/failures.rst, "CI budget"). What stays over
       60 minutes and 240 CPU minutes is in the pending list.
     - ``make test`` prints ngspice's own count of iterations, time points and time for every run
       (``tools/cpu_table.py``), and ``.ci/run`` the CPU minutes; doc/cpu.rst; signoff/pending,
       ci_time.
   * - R37
     - The retention current read 2.4 nA at ss and 19.6 nA at tt in the whole-macro bench, below what
       the retention block alone draws from VDD at the same VDDA (5.1 and 21.6 nA). Its 80 ns window
       holds about 1 fC of leakage against tens of fC coupled by each pin edge, and the tt target of
       20 nA passed on that figure.
     - serious
     - Not fixed yet. The figure is marked in the README and the pending list as below the block's own
       draw, with both figures. Each supply branch is to be measured through its own source.
     - signoff/pending, retention_current_trust.
   * - R38
     - RET draws more than SLEEP, about 22 nA against 1.1 nA at tt and 78 nA against 35 nA at ff,
       because the bleed costs 5 to 55 nA while the array at VDD leaks 0.18 nA at ss and 9.1 nA at ff.
     - serious
     - Not fixed yet. The periphery's supply is to be gated in RET, with an always-on reset and no
       bleed.
     - signoff/pending, retention_above_sleep.
   * - R39
     - With the bleed off (the planted fault's circuit) the gmin difference was 148 to 160 mV at tt,
       ss and sf and settling took over 100 us, while a bleed that swamps the default gmin costs more
       than RET can save.
     - serious
     - Not fixed yet. Rows that hold the same property without the bleed come first: the level of the
       256 cells and the block at gmin 1e-15 against 1e-18 from a settled run, entry settling, and the
       supply current over the descent bounded by the settled current.
     - signoff/pending, retention_bleed_rows.
   * - R40
     - RET stays high about 69 ns after each entry in the whole-macro bench, so VDDA falls only a few
       mV, and only the .ic checkerboard sits at the retention level, for 180 ns. No written word is
       shown held at the level.
     - serious
     - Not fixed yet. Words written through the write path are to be held through a settled descent
       in the 256-cell bench, and read through the macro's read path after a wake from cells started
       at the settled level.
     - signoff/pending, retention_held_data.
   * - R41
     - With 20 fixed-seed samples at fs, the drawn column read a stored 1 as 0 in sample 4 with
       133.8 mV of RBL - VREF at LAT. The offset bench's sigma at fs (15.2 mV) puts that margin at
       8.8 sigma, and column_margin_mismatch would pass it, because a stored 1 steers the pair fully
       and the pair gives the latch only 25 mV at fs and 37 mV at ff.
     - serious
     - Not fixed yet. The check is to be made at the latch: the pair's output at LAT for the
       least-margin read of each state, in the macro's timing with the extracted loads, above six
       sigma of the latch's trip point plus its mean, at every corner.
     - signoff/pending, sense_fs_mismatch, which names the sample. The column bench with a
       bench-driven write port read this sample right, so the old bench stays (doc/failures.rst).
   * - R42
     - Node sets are dropped once the first Newton pass fails, so .nodeset is no cure for the
       operating points. Cells set by it have been left at their trip point, and the sf retention run
       stepped gmin for 24 minutes with every cell held by .ic.
     - serious
     - What forces the stepping was found in single operating-point runs of the retention bench at
       sf: plain Newton iteration from zero diverges there with or without held nodes, and ``.ic``
       makes each of the 1899 iterations about 0.48 s instead of 16 ms, because ngspice clears each
       held node's row by a search over all 27629 equations. The standby, retention and power benches
       hold their cells (and VDDA, registers and output latches where needed) by 1 S behavioural
       sources that let go 10 ps into the run, and count cells off their pattern at the first clock
       edge. A start without any operating point broke the macro's reads and made the column bench
       kinder, so neither uses it.
     - Runs before_retention_sf and opx_ret_sf_op, opx_ret_sf_opv, opx_ret_sf_opgmin; rows
       standby_start and retention_function (which counts the start check); the operating-point
       iterations of every run in the table that ``make test`` prints.
   * - R43
     - In a merged whole-macro run the ideal tap follows VDD at LAT while VREF floats on its plate,
       so a supply step inside the sense window reads as about 160 mV of droop.
     - minor
     - Stepped reads are kept out of the droop figure and out of the locked rows' figures. They print
       their own error count and margin.
     - ``tests/test_measure.py`` (a stepped read's droop and margin stay out of vref_droop_mv and
       margin_mv, a wrong stepped read counts in step_errors only); rows vref_droop,
       supply_step_function and supply_step_margin on the merged macro bench.
   * - R44
     - A write flop that powers up high in a gated periphery fires WDE and WRP about 4.4 ns before the
       delay line resets it.
     - minor
     - Not fixed yet, since the periphery is not gated. An always-on reset of the access flops through
       the wake is to come with the gating.
     - signoff/pending, retention_wake_reset.
   * - R45
     - The suspect named for the pair's lost gain, eq_b rising through an hvt PMOS, is slowest at ss
       and sf, yet the pair gives most there and least at fs and ff.
     - minor
     - No suspect is named. The cause of the drop at fs and ff is still to be found.
     - signoff/pending, sense_gain_fs_ff.
   * - R46
     - A first access 30 ns after a 20 ns power-up ramp read every bit inverted, because VBN had not
       settled.
     - serious
     - The README and the datasheet give a 2 us wait after power-up, with EN low.
     - No bench ramps VDD.
