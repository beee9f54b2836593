Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures name
the scratch run or bench that showed them.

Sense path
----------

**Stored 1 pulled below VREF by the tail turn-on.** In a one-column scratch bench at tt a stored 1
was read with only about 2 mV over VREF, and at ss a later read of a 1 never resolved. The pair's
RBL-side device (nfet 10/0.5, about 30 fF of gate) ties RBL to the common source, which falls about
0.6 V when TAIL rises and was still falling when PRE_B released RBL. The precharge PMOS went from
1 um to 2 um, which cut the droop at tt from 81 to 31 mV while PRE_B is low, but the pull after
release stayed.

**Pair not settled when RBL floats.** With TAIL only 0.3 to 0.4 ns ahead of PRE_B, the whole macro
at tt gave a stored-1 margin of 73 mV against 80 mV (macro bench, first run), and a one-column
scratch bench gave 81 mV at tt, 65 mV at ss and 60 mV at sf. The common source (1.43 to 0.81 V)
and the mirror node (1.80 to 1.08 V) slew with only the 40 uA tail current. Moving TAIL 1 ns
earlier would have fixed it but costs 1 ns of access time. Instead a 0.5/2.5 nfet from the common
source to VSS, gated by VBN, keeps about 1 uA flowing between reads, so both nodes rest near their
operating points. The scratch bench then gave 171 mV (tt), 136 mV (ss), 118 mV (sf), 156 mV (fs)
and 198 mV (ff). It costs about 16 uA from VDD while awake and nothing in SLEEP.

**Mirror too slow to settle.** A 20 um2 lvt mirror (40/0.5) was still 40 mV from its final level
when LAT rose, 2.1 ns after TAIL. Its node carries about 0.45 pF and slews with the tail current
alone. The mirror went to 5 um2 (10/0.5) and the pair to 10/0.5 to win the offset back.

**Asymmetric latch kickback.** The pair's output node had far less capacitance than the diode node,
so the latch kickback moved it about three times as far and shifted the trip point by about +90 mV
(offset bench). A dummy lvt gate of the mirror's size on the output node makes the kickback common
mode. The mean trip point was then -22 mV at tt, and is -25 mV with the present tail (40 samples,
run fourth_offset_tt).

**Tail collapse at ss.** A pfet_01v8 pass device barely conducts VBC (about 1.06 V) at ss and
-20 C, and the nfet half of the gate is off there, so the tail fell to 12 to 17 uA. The pass PMOS
was made lvt and the VBC diode longer (L 6 um), which gave 40.5 uA at ss. The gated cascode was
later replaced by a foot switch (next entry).

**Cascode gate bled VBC dry.** Gating the tail at the cascode gate charged 16 cascode gates from
VBC at every read and dumped them to VSS after it, about 0.25 pC a read, more than the 5 uA VBC
branch restores between reads at 20 MHz. In the macro bench at ss with VBC saved (run
third_before_ss), VBC fell from 1.087 V to 0.70 V over the 16 reads of the checkerboard, and the
stored-1 margin of those reads fell from 144 mV to 76 mV. The cascode gate now sits on VBC at all
times, and a foot switch under the tail source, driven by TAIL, gates the current.

**VBN dip from the foot switch.** With the foot switch under an 8 um by 1 um tail source, every
read moved the source of 16 large devices and took their channel charge from VBN, which dipped about
85 mV at ss (run third_foot_ss). The tail source is now eight 1 um by 0.5 um units (4 um2 of gate
in all), the bias diode has a matching foot, and VBN has six 0.5 pF MOS capacitors instead of two.
Over the reads of the macro bench VBN then spanned 36 mV at ss and 41 mV at tt, and VBC 37 mV
(runs fourth_macro_ss and fourth_macro_tt, from 300 ns on).

**Stored 1 pulled down after release.** With the foot switch in, the checkerboard reads at ss were
steady (99 to 120 mV), but the all-ones word read with a stored-1 margin of 77.5 mV (run
third_foot_ss): every RBL drooped 45 to 66 mV after PRE_B released it, following the common source
as it fell about 0.14 V when the tail turned on. PRE_B and RDP now start one delay stage later
(TAP1), when the common source has mostly settled. With this and the tail of units below, the
least stored-1 margin of the macro bench is 168.5 mV at tt and 136.9 mV at sf, its worst corner
(runs fourth_macro_tt and fourth_macro_sf). Access time at ss went from 5.30 ns to 5.46 ns over
these changes together (runs second_macro_ss and fourth_macro_ss).

**Tail ratio moved with the corner.** A 4 um by 0.5 um tail source over a 0.5 um by 0.5 um bias
diode gave 25 to 46 uA over the five processes at 1.8 V in a scratch operating point, against 34 uA
at tt, because the narrow and the wide device shift their thresholds differently. The tail is now
eight copies of the diode's own 1 um by 0.5 um unit; tools/tail_op.py gives 28 to 41 uA over the
sign-off corners, following the bias branch alone.

**Sense window too late for the access budget.** With EQ falling at tap 4 and LAT rising at tap 5,
RWL to LAT took 2.2 ns at ss and the access time was 5.42 ns there (timing bench, run
fifth_timing_ss), against a target of 4.5 ns, although a stored 0 is 80 mV below VREF about 0.2 ns
after RWL. EQ and LAT now come two stages earlier (taps 2 and 3), which gave 4.42 ns at ss and
2.82 ns at tt, with the least stored-1 margin 131.9 mV at sf (runs fifth_timing2). Releasing PRE_B
one stage earlier as well gave 3.71 ns at ss, but the stored-1 margin fell to 83 mV at ss and sf
(runs fifth_tapC_ss, fifth_tapC_sf), so PRE_B stays at tap 1.

**Equaliser too weak at the slow corners.** The equaliser (nfet 1/0.15 and pfet_01v8 2/0.15) left
the pair's outputs 180 mV apart at ss with EQ fully on and the pair steered by the precharged RBL,
and 35 mV at tt (taken at RWL rise, runs fifth_timing_ss and fifth_timing_tt). The outputs sit near
1 V, where the pfet_01v8 is barely on at ss and sf and the NMOS has about 0.6 V of drive. Moving
EQ earlier without mending this lets the stale imbalance reach LAT. The PMOS side is now two
pfet_01v8_lvt 4/0.35 and the NMOS 2/0.15, with a local inverter of twice logic size, which leaves
9 mV (tt), 17 mV (ss), 28 mV (sf) and 9 mV (ff) (runs fifth_timing2, fifth_timing2_ff). A wider
NMOS (4/0.15) changed the sf figure by only 1 mV (run fifth_tapD_sf).

Reference
---------

**VREF lags a supply step.** With the 5 pF decoupling to VSS, a 180 mV drop of VDD 5 ns before CLK
left a stored 1 at -84 mV (tt) and -51 mV (ff) against VREF in a 16-column scratch bench, so it
read as 0. VREF sits behind at least 14.6 kohm and 5 pF (73 ns). The decoupling now sits between
VREF and a plate node that a PMOS switch ties to VDD while PRE_B is low, and that floats on a
9.5 pF MOS capacitor to VSS while sensing. The same bench then gave 49 mV (tt) and 83 mV (ff), and
every stored 1 read right.

**VREF droops during sensing.** VREF sat 18 mV below its tap at LAT at tt after the retiming
(timing bench, run fifth_timing2), and 24 mV once the column was extracted (run
fifth_ext_timing_tt), against a quarter step of 10 mV. About 5 mV of it came as the 16 tails turned
on, with only the 5 pF coupling capacitor holding VREF to the plate, and the rest while the pairs
of stored-0 columns steered to M2 with the plate floating. A plate hold capacitor three times larger
took 1 mV off (run fifth_vrefA1); doubling the coupling capacitor as well gave 9.4 mV on the
schematic (run fifth_vrefA2_tt); a 2.8 um by 2.8 um MIM from TAIL to VREF, which gives back the
charge that the falling common sources take, gave 5.9 mV (run fifth_vrefA3_tt). With all three, the
extracted column leaves 7.2 to 10.5 mV over the corners (runs fifth_vref_ext, fifth_vref_ext2,
fifth_vref_ext_fs) on the timing bench, still above 10 mV at sf and ff on its all-zeros word. The
macro bench, which judges the row, gives 9.97 mV at its worst corner, ff (run fifth_macro_ff).

Control
-------

**Delay stage too coarse.** Inverter pairs of L = 1 um gave about 1 ns a stage, too coarse to place
EQ and LAT. The stages now use L = 0.5 um, about 0.37 ns a stage at tt.

**Slow read start.** One EN one-shot flop, gated by the registered WE behind a four-inverter guard,
put RWL at 1.28 ns and LAT 2.1 ns after RWL at tt. EN and WE are now decoded before the clock into
a read flop and a write flop, so neither can glitch, and TAIL and WDE start from the flops
directly. RWL is now at 1.06 ns.

Benches and tools
-----------------

**Offset bench timing in seconds.** The PWL times were first written without the n suffix, so TAIL
never rose and the pair gain read 0. The bench now stops with an error when the measured gain is
below 0.5.

**Control vectors lost in ngspice.** ``let`` vectors vanish when ``tran`` makes a new plot, which
broke the offset bisection. The bench keeps its vectors in a plot of its own and passes results with
``set``.

**wrdata with long hierarchical names.** ``wrdata`` with a long list of ``xctl.`` names stopped with
a syntax error and wrote nothing. The benches write binary raw files instead.

**Macro bench forced to 20 ps steps.** ``.tran 20p`` sets the largest time step to 20 ps in ngspice,
so the 1.43 us macro bench needed over 70,000 steps and had not finished after 19 minutes at tt.
With ``.tran 1n`` the step is limited by the truncation error alone, and the bench finishes in about
10 minutes.

**Runs killed for memory.** A whole-macro ngspice run holds about 3.2 GB. Seven such runs at once,
beside other work, ran the 24 GB machine out of memory, and the kernel killed three of them
(ngspice exit code -9, runs fifth_vrefA2, fifth_timing2 at ff, fifth_tapBfine_tt). Those runs were
repeated with fewer at a time, and the Makefile keeps the number of whole-macro runs at once to
what fits.

**Inner nets of the extracted column not found.** The first macro run on the extracted column
stopped at ngspice's ``write`` with "no writable vector found" (run fifth_ext_timing_ss, first
attempt): the deck named the cells' storage nodes and the sense amplifier's inner nets by their
schematic paths (xmacro.xcol0.xcell0.q), which the flat extracted netlist calls xcell0_q. The
sign-off command renames such paths only below an instance placed in the deck itself, and the
columns sit inside the macro. The decks now name these nets in the flat form.

**Crossing runs that multiplied.** A crossing run that gave ``--samples 10`` for the offset and
noise-margin benches also ran the whole-macro timing bench ten times, which took the memory of the
machine, and two macro runs were killed with it. The crossing target now runs the timing and column
benches without samples and the cell benches with them, one command each.

**Access time taken from bits that did not move.** The first measurement script timed every bit of
the first read, including bits whose Q already held the right value, and reported the whole cycle
as the access time. It now times only the bits whose Q must change.

**Settle bench measurement stopped at the first wait.** The measurement looked for a clock edge in
every cycle of the schedule, including the planned waits of the settle bench, in which the clock
is held low, and stopped with "cycle 5: no clock edge" (settle bench at tt, run fourth_settle_tt).
Planned waits are now passed over, and a test holds a schedule with waits to the same figures as
one without.

**Pair gain taken with a stepped bitline.** The first characterisation of the pair's integrator gain
stepped RBL from VDD to 20 mV above the tap as RWL rose and held it there. The pair's output
difference at LAT came out 10 mV the wrong way and the read was a 0 (run charprobe): the mirror had
not recovered from the 140 mV step before EQ fell, the effect that the equaliser was added for. The
gain is now taken on the 150 mV ramp that also gives the LAT-to-Q delay.

**Stored 0's line from too few points.** With ngspice's own step the stored 0 falls 600 mV in about
0.2 ns between three or four time points, and a least-squares line through them stopped with "fewer
than 4 samples" (runs charprobe, win_window1). With the stress resistor the stored 0 already sat
below VDD - 50 mV as RWL rose, and the line found no start (run win_window2). The line now runs
between two interpolated points, from 50 mV below VDD (or RWL) to 600 mV below VDD (or LAT).

**Stressed column that failed everywhere.** The first stress resistor (a res_high_po_0p35 50 um
long) drooped a stored 1 by about 690 mV by LAT, so the stressed column passed at no code on the
transistors and on the model, and its judgement said nothing (run win_window3). At 250 um the droop
is near 150 mV and the window runs from code 4 on the transistors (run win_window4).

**A node called eq.** ngspice's control language reads ``eq`` as the equality operator, so
``save v(eq)`` in a control block stopped the characterisation's first read with a syntax error and
wrote no waveforms (run charprobe). The decks now list their nodes in a ``.save`` line.

**Screen counter too narrow for short waits.** The screen's wait counter also times the two clocks
that bring in the last read, which it compares with 2. With SETTLE_CYCLES = 1 the counter was one bit
wide, 2 became 0, and the last read was checked against the wrong pattern (79 failures in one run of
the testbench on a scratch copy with a short tau_ref, not kept). The counter is now at least two bits wide.

**Parameter lines read in part.** The model accepted ``vdd 1.8V`` and a column line with an extra
number, reading the first fields and dropping the rest, and a repeated figure silently took the last
value. A line must now hold exactly its fields, a figure may appear once, and a missing figure is
named in the error.

Standby and retention
---------------------

**Access time lost to the hvt devices.** With every PMOS that is off in SLEEP drawn hvt and the
drivers 1.5 times wider, a read at ss took 5.21 ns against 4.70 ns before (timing bench, runs
hvt_timing_ss and base_timing_ss). Most of it was the delay line's first chain and the predrivers,
whose wider hvt PMOS only loaded the stage before them. The predriver's PMOS went back to 2 um with a
1.5 um NMOS, and the chain to three inverters, which gave 4.88 ns (run hvt4_timing_ss).

**Retention bench started with every cell at its trip point.** The first retention bench started in
RET with the cells set by .nodeset. The operating point of the macro with VDDA on the bleed and clamp
alone took about four minutes of gmin stepping, which drops node sets, and settled with all 256 Q
nodes at 0.44 V and 426 uA from the supply (run hvt_retention_tt). The split standby bench at ff did
the same with the header on (0.68 V, run r3_leakage_split_ff). Both benches now hold Q by .ic at the
array's own supply, and the retention bench starts VDDA by .ic at its level.

**Retention current taken across the wake.** The first retention bench averaged its current up to
the clock edge after RET fell, so the recharge of VDDA through the header gave 14.6 uA at ff (run
r5_retention_ff). The window now closes before RET falls.

**Q settling from the operating point counted as errors.** The output latches leave their operating
point during the first cycle, and the first bench counted every later held cycle against Q at that
cycle's edge, 64 errors at ff with every read right (run r5_retention_ff). Q is now held against the
last read's data, and against its level at the end of the first cycle before any read.

**Deck parameters that ngspice does not read.** A .nodeset line with a {vdd} value became an
ngspice syntax error, and a .param expression on temp stopped the retention bench before it ran
(runs hvt_leakage_ff and r3_retention_ff). High cells are given the supply through .ic, which does
read parameters, and the retention level is chosen by supply alone.

**First bleed drew too much when hot.** A single pfet_01v8 of 0.42 by 8 um drew 5.0 nA at ss but
292 nA at ff, because it is subthreshold when cold (runs ret_final_retention_level_ss and _ff). A
stack of twelve long lvt PMOS draws 5.1 nA at ss and 55 nA at ff (doc/retention.rst).

**A long placeholder bleed stopped ngspice at ss.** An nfet_01v8 of 20 um length fails the model's
own parameter check (negative Eta0) at ss and -20 C, and ngspice stops with a fatal error (scratch
device deck, not kept). No device in the macro is longer than 16 um.

**Cheaper column bench that hung.** A column bench that sets the cells through a bench-driven write
port took 0.61 of the old run's CPU at tt, but mismatch samples 4 and 6 at sf failed every operating
point method and ran in ngspice's transient operating point for over 30 minutes, where the old deck
with the same draws converges (runs h1_port_column_mismatch and h1_old_column_mismatch_sf). The old
deck stays, and its cost stays in the CPU budget.

**Pin edges read as supply current.** The first standby and retention benches averaged the supply
current over windows that did not hold whole periods of the toggling pins, so the charge that the
pins' edges couple onto the supply through the gates' overlap capacitance counted as current. The
retention current came out at -11 nA at tt, -30 nA at ss and +19 nA at fs (runs r9_retention), where
the leakage is a few nA. The pins now repeat a four-cycle pattern, and both benches average over
whole periods of it, starting and ending 1 ns after a clock edge.

CI budget
---------

**.ic made every operating-point iteration thirty times dearer.** ngspice applies ``.ic`` by
clearing the held node's row of the matrix, with a search over all 27629 equations of the whole
macro for each of the 257 held nodes at every load. The retention bench at sf spent 915 s on 1899
gmin-stepping iterations (run before_retention_sf), where the same stepping without ``.ic`` took 31 s
(run opx_ret_sf_opgmin). The cold corners still need gmin stepping, because plain Newton iteration
from zero diverges there with or without held nodes (runs opx_ret_sf_op, opx_ret_sf_opv). The
standby, retention and power benches now hold the cells (and VDDA, and in retention the registers
and output latches) through 1 S behavioural sources that let go 10 ps into the run.

**Holds of 1 mS broke the start.** Gmin stepping starts at 1 mS on every node, so holds of that size
did not hold: the standby bench's gmin stepping failed (runs ops3_leak_tt, ops3_leak_ff) and the
retention bench stopped 3 fs into its transient with "Timestep too small" (run ops2_ret_tt). The
holds are 1 S.

**Output latches at their trip point after the operating point.** With only the cells held, ss and
fs converged by plain Newton and left output latches balanced, which counted 64 held-cycle errors at
ss and raised the retention current to 0.0192 uA at ss and 0.0684 uA at fs (runs ops7_ret_ss,
ops7_ret_fs). The retention bench holds the registers and the output latches at rest as well. The
standby bench could not: with those holds its operating point failed at tt by every method (runs
ops4_leak_tt, ops5_leak_tt), so it holds its cells only, and its tt figure moved from 1.12 nA to
1.01 nA with the registers' start state (runs ops_before_leak_tt, ops_leak_tt). At fs the retention
bench's operating point now fails gmin and source stepping and is found by ngspice's transient
fallback, in 142 s (run ops8_ret_fs).

**Solver options move the figures.** Device bypass (``.option bypass=1``) cut 41 % of a short
whole-macro run but moved the VREF droop by -12.8 %, the equaliser residual by +9.1 % and the
write time by +3.8 % (runs cm_s2_plain_tt, cm_s2_bypass_tt), and moved the column bench's lone 1 by
1.4 % (runs before_column_tt, bypass_column_tt). abstol=1e-10 with vntol=1e-5 saved 1.3 % of the
iterations and moved the write time by +6.2 %, abstol=1e-9 with vntol=1e-4 saved 3.7 % and moved it
by +5.9 % (runs lead_s2_tol_tt, lead_s2_tol2_tt). A larger iteration limit (itl4=40) changed nothing,
so no time point is rejected for want of convergence (run lead_s2_itl_tt). None is used. A
comparison on the short timing schedule misled at first: there the operating point decided the data
of the twelve unwritten words, so bypass changed which cells flipped and doubled the write time
(runs cm_s_base_tt, cm_s_bypass_tt). Comparison runs now write every word first.

**A start without an operating point broke the macro's reads.** With ``uic`` and VREF and its plate
set by ``.ic``, VBN was 0.64 V at 195 ns against 0.77 V settled and VREF about 40 mV above its tap,
and every read of the short schedule was wrong (run cm_s_uic_ic_tt). The bias level depends on the
corner and no earlier run may supply it, so the macro bench keeps its operating point.

**The column bench's write port read kinder than the column left idle.** A column bench that fills
its cells through a bench-driven write port in 2 ns slots and starts without an operating point
(``uic``, VDD, VREF, its plate, VBN and VBC set) took 37 % of the old bench's iterations, and every
mismatch sample ran to the end, sf samples 4 and 6 too. But its stored-1 margins came out up to
15 mV higher at tt, 8 to 12 mV higher at ss and the least of 20 samples at ss 18 mV higher than the
old bench's, and fs sample 4 read right (runs cpuc_before_C, cpuc_c_C, cpuc_mismatch,
cpuc_mismatch_fs). Nodes that float between accesses start elsewhere: the tail foot at 0.38 V
against 0.52 V, the control's gate stack nodes at 0.64 V against 0.92 V, and the decoder's stack
nodes not pumped by a sweep of 16 addresses, so PRE_B and RWL0 rose about 40 ps later (runs
cpuc_dump3_before, cpuc_dump3_new). With an operating point ahead of the port fill the figures moved
the other way at ss and sf and fs sample 4 misread again, but sf sample 6 found no operating point
by any method (runs cpuc_e_C, cpuc_e_sf6). A bench that reads kinder would ease the rows, so the old
bench stays, with its 16 writes through the control.

**Powered-up cell 0 held its 1 with its read port floating.** In the port bench the lone 1 read
153.5 mV when cell 0 came up holding its 1, against 148.4 mV when word 0 was written 0 and then 1,
because the read port's inner node floated at +0.07 V instead of about -0.19 V (runs cpuc_b_tt,
cpuc_c_tt).

**Out of memory while designing.** A profiled run of the old macro bench was killed by the kernel
with seven or eight whole-macro and column runs up at once (run before_macro_tt, first attempt).
Each whole-macro run holds about 3.55 GB, so a run is started only with that much free.
