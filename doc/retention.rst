Retention
=========

In retention the cells keep their data on a lowered array supply VDDA, while the periphery stays on
VDD with every wordline low, the write bitlines at VDD and RBL precharged. The retention block sits
between VDD and VDDA and is driven by RET_IDLE. While RET_IDLE is low a header connects VDDA to VDD.
When it rises the header turns off, a bleed pulls VDDA down, and a diode clamp from VDD catches it
one diode drop below VDD. The level therefore follows VDD, at 0.95 to 1.01 V for a 1.62 V supply and
1.30 V at 1.98 V.

The block
---------

.. list-table:: Devices of the retention block (um)
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Connection
     - Reason
   * - Xheader
     - pfet_01v8_hvt
     - 16 / 0.15
     - VDD to VDDA, gate RET
     - Carries the cells' write current. The dip during a write is mostly the cells' own charge and
       stays at 36 mV at ss. Off in retention, hence hvt.
   * - Xclamp
     - nfet_01v8
     - 1 / 1
     - diode from VDD (gate and drain) to VDDA
     - Sets the level. At 1 / 1 the lowest level, at ss, is 947 mV, where the least hold margin is
       still over three times the 100 mV row.
   * - Xbleed1 to Xbleed12
     - pfet_01v8_lvt
     - 0.42 / 16 each, in series
     - VDDA down to a foot node, gates at VSS, n-wells on VDDA
     - Draws about 5 nA at the cold corners, enough that the gmin leakage across the array's
       junctions does not set the level. That leakage is about 0.8 nA at the default gmin, from a DC
       solution of the same array outside the project.
   * - Xbleed_switch
     - nfet_01v8
     - 0.42 / 0.15
     - foot node to VSS, gate RET
     - Turns the bleed off outside retention, so SLEEP draws nothing through it.

The bleed is what costs current in retention. A long device is subthreshold at -20 C and well on at
85 C, so its current grows many times from the cold corners to ff. Our first cut was a single
pfet_01v8 of 0.42 by 8 um with its gate at VSS. It drew 5.0 nA at ss but 292 nA at ff (runs
ret_final_retention_level_ss and ret_final_retention_level_ff, made with that cut). The twelve lvt
devices in series act as one device 192 um long. It is near strong inversion at every corner, so the
block's draw grows only from 5.1 nA at ss to 55 nA at ff. The stack has 81 um2 of gate. Going
further toward a temperature-independent current does not fit. In single-device DC sweeps at 1 V
(not kept in the project), a diode-connected nfet_01v8 of 0.42 by 16 um sits near its
zero-temperature-coefficient point but already draws 0.5 to 0.7 uA. The kit's models stop at 20 um,
and at ss and -20 C the nfet_01v8 model fails its own parameter check (negative Eta0) at 20 um.

Level, settling and currents
----------------------------

The level bench (``bench/retention_level.sp``) holds 256 bit cells, sixteen words of sixteen, on
the block's VDDA. Read wordlines are low and every RBL sits at VDD. With the header on, the bench
writes every word and then writes word 0 inverted alone, which flips 16 cells and gives the dip on
VDDA. RET rises 1 us later, and the bench runs to 150 us. It averages VDDA and the currents over
the last 10 us, first at the default gmin of 1e-12 S and then at 1e-15 S, and the figures below
are from the second run. Four cells are checked for their data at the end.

.. list-table:: Retention level and currents, 256 cells (runs ret2_retention_level_CORNER)
   :header-rows: 1

   * - Corner
     - Level (mV)
     - Level at gmin 1e-12 less 1e-15 (mV)
     - Settling (us)
     - Array, retention (nA)
     - Array, VDDA at VDD (nA)
     - Header off (nA)
     - Block from VDD (nA)
     - Write dip (mV)
   * - tt, 1.80 V, 25 C
     - 1115.6
     - 1.18
     - 13.9
     - 0.013
     - 0.60
     - 7.2e-6
     - 21.6
     - 51.8
   * - ss, 1.62 V, -20 C
     - 947.5
     - 3.18
     - 39.3
     - 0.0017
     - 0.18
     - 9.0e-10
     - 5.1
     - 36.0
   * - ff, 1.98 V, 85 C
     - 1298.1
     - 0.67
     - 7.2
     - 4.64
     - 9.14
     - 0.024
     - 54.7
     - 72.4
   * - sf, 1.62 V, -20 C
     - 994.6
     - 2.97
     - 32.0
     - 0.0034
     - 0.16
     - 7.8e-10
     - 5.8
     - 33.2
   * - fs, 1.62 V, 85 C
     - 965.0
     - 0.99
     - 14.8
     - 5.59
     - 8.30
     - 0.025
     - 25.8
     - 52.6
   * - ff, 1.62 V, 85 C (outside CI, run ret2_retention_level_ff_v162)
     - 1013.6
     - 0.99
     - 12.6
     - 3.65
     - 6.06
     - 0.022
     - 26.9
     - 52.7

"Array, VDDA at VDD" is the array's current over the 0.5 us before RET rises, with the header on.
"Block from VDD" is all that the block draws in retention: the bleed, the array's current and the
header's leakage. Settling is the time from RET rising to the last moment VDDA stood more than
10 mV over its level. Every checked cell held its data at every corner.

The project's rows on this bench ask for a level of at least 850 mV, a gmin difference of at most
5 mV and settling within 100 us. The gmin difference is largest at the cold corners, 3.2 mV at ss,
where the bleed's 5 nA faces about 0.8 nA of gmin current. The lowest level is at ss, where the
clamp's nfet is both slow and cold. At the hot corners the bleed and the array's leakage grow
together, so fs stays 18 mV above ss. The bench's VDDA has only the cells' and the block's own
capacitance. The column wiring in the macro adds more and slows settling in proportion, so the
39 us at ss leaves room for about two and a half times the bench's capacitance.

Note that retention as built draws more than it saves. With hvt pull-ups the array takes only 9.1 nA
from VDDA at ff with VDDA at 1.98 V, and 4.6 nA at the retention level, while the block draws 55 nA
in all. At tt the array's 0.6 nA becomes 0.013 nA, and the block draws 22 nA. The bleed is what the
gmin row costs, so retention would only pay with a bleed that stays at a few nA when hot.

Noise margin in retention
-------------------------

The noise-margin bench (``bench/retention_snm.sp``) has the retention block with one word of 16
cells on VDDA. It settles for 100 us after RET rises, takes VDDA as the level, and then sweeps the
butterfly of two open-loop half cells supplied at that level, with the wordline low and the write
bitline at VDD. ``tools/snm.py`` reads the butterfly. Mismatch is drawn for the cells and for the
block, so each sample has its own level. One word stands in for the array to keep the 150 runs
cheap. Its nominal level is within 8 mV of the 256-cell level at every corner, and above it at the
hot corners, where the missing cells' leakage counts (972.6 against 965.0 mV at fs, runs
ret2_retention_snm_fs and ret2_retention_level_fs).

``tools/snm_tail.py`` reads a run's ``spec/values.csv`` and gives the mean less 4.6 sigma of the
samples at each corner.

.. list-table:: Hold noise margin in retention, 30 samples a corner (run ret2_snm)
   :header-rows: 1

   * - Corner
     - Least sample (mV)
     - Mean (mV)
     - Sigma (mV)
     - Mean less 4.6 sigma (mV)
   * - tt
     - 430.7
     - 456.0
     - 14.2
     - 390.8
   * - ss
     - 326.6
     - 356.1
     - 14.4
     - 289.9
   * - ff
     - 497.0
     - 520.5
     - 11.1
     - 469.3
   * - sf
     - 269.6
     - 298.2
     - 15.2
     - 228.0
   * - fs
     - 319.4
     - 355.1
     - 20.7
     - 260.0

The row retention_snm asks for at least 100 mV in every sample. The least is 269.6 mV, at sf
sample 18, where the slow pull-up is weakest at -20 C. To see where the level row should sit, we ran
sf with VDD lowered to 1.36 V (run ret2_snm_sf136), which brought the level down to 804 to 819 mV.
The least sample was then 181.8 mV, and the mean less 4.6 sigma 146.3 mV. The level row's 850 mV
keeps the margin there, with room for the whole array's extra pull at the hot corners.

Planted fault
-------------

``tests/faults/bleed_gates_on_ret.patch`` puts the gates of the bleed stack on RET instead of VSS,
so the stack is off in retention. On a patched copy of the project the level bench (run fault_gates
in that copy) gave gmin differences of 148 to 160 mV at tt, ss and sf and 6.6 mV at ff, which fails
the gmin row, and settling over 100 us at every corner. RET's edge also couples through the stack's
gates and lifts VDDA above VDD at tt, ss and sf (1860 mV at tt), so the level row alone would not
catch the fault.

Cost
----

.. list-table:: CPU time of one run (user and system, runs ret2_BENCH_CORNER)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - sf
     - fs
   * - retention_level (s)
     - 39.6
     - 36.6
     - 30.5
     - 32.6
     - 32.1
   * - retention_snm, one sample (s)
     - 5.2
     - 4.4
     - 5.6
     - 4.7
     - 3.9

The 30-sample run of the noise margin at all five corners took 561 CPU seconds (run ret2_snm), and
the planted fault's five level runs 158 CPU seconds. Most of the level bench's time is spent
expanding the kit's subcircuits for 256 cells, which grows faster than the cell count.

Entering and leaving retention
------------------------------

RET is a static pin, like SLEEP. In the control block (spice/hinread_control.spice) SLEEP or RET
blocks the access requests ahead of the access flops at once, so the next clock edge starts
nothing. The clock gate, the ladder, the bias and the retention block follow two copies, SLEEP_IDLE
(SLEEP or RET) and RET_IDLE (RET alone), which rise only once the one-shot is idle and a delay stage
later than the gated requests. A RET that rises during a write or a read therefore lets it finish,
with WDE still falling after WWL, and Q keeps the read's data. In SLEEP and RET the internal clock
is held high, so every register's master stays closed while CLK and the other pins toggle.

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - SLEEP
     - RET
     - Access
     - Array supply
     - Wait before the next access
   * - active
     - 0
     - 0
     - yes
     - VDD
     - none
   * - sleep
     - 1
     - 0
     - none
     - VDD
     - 2 us after SLEEP falls
   * - retention
     - either
     - 1
     - none
     - one diode drop below VDD
     - 2 us after the later of SLEEP and RET falls

SLEEP and RET should be set with EN low. An access already running when either rises completes.

The whole-macro retention bench (``bench/retention.sp``, post ``tools/measure.py retention``) runs
once a corner on the extracted column and carries every retention figure of the macro. It starts in
RET with VDDA at the corner's level from the level bench and every cell's Q at the checkerboard at
that same level. Both are held there through the operating point and let go 10 ps into the run (see
the start of the bench below). It then holds RET for nine cycles with CLK at 20 MHz and EN, WE, A
and D changing in a four-cycle pattern of two writes, a read and an idle cycle. The supply current
is averaged over one whole period of that pattern, from 1 ns after a clock edge to 1 ns after the
edge four cycles later, so that the charge each pin edge couples onto the supply through the gates'
overlap capacitance comes back inside the window. Such charge is tens of fC an edge, against a few
fC a cycle of leakage, and a window of 4.4 cycles gave -11 nA at tt and +19 nA at fs (runs
r9_retention, earlier window). After RET falls it waits 2 us with the clock stopped, reading a
stored word every 480 ns, and reads again at 2.01 us. It writes four words, 0000, FFFF, 3C3C and
C3C3, so every column holds both values, then writes A5A5 with RET rising 1 ns after that write's
clock edge, holds three cycles, and waits 2 us again. Every written word is read back, and a last
read of FFFF has RET rising just after its LAT (1.6 ns after CLK at 1.98 V, 2.5 ns at 1.8 V and 3.7
ns at 1.62 V), followed by three held cycles in which Q must keep FFFF.

Errors count every cell that is off the checkerboard at the first clock edge, every wrong bit of a
read after a wait, every wordline that rises in a held cycle and every Q bit that leaves the last
read's data there. The cells at the start are also printed alone as ``start_errors``. The wake time
is from RET falling to the first read from which every later read is right, so it is known to
480 ns.

Start of the bench
------------------

In RET the operating point of the whole macro needs gmin stepping at tt and at sf, about 900 and
1900 Newton iterations (runs ops_ret_tt and ops_ret_sf). Plain Newton iteration from zero diverges:
at sf after its 100 iterations 1707 nodes had not converged and some control nodes stood at 1e16 V
(run opx_ret_sf_op, an ``op`` with gmin stepping, source stepping and the transient operating point
turned off, so that ngspice lists the nodes that failed). Holding the cells and VDDA by sources
instead changed nothing (run opx_ret_sf_opv), so the held nodes are not what sends Newton astray.

What made the operating point slow was the way ngspice holds ``.ic`` nodes. Each load of the matrix
clears the row of every such node by a search over all 27629 equations, so with 257 nodes an
iteration took about 0.5 s at sf instead of 16 ms. Gmin stepping without the holds took 1895
iterations and 31 s (run opx_ret_sf_opgmin). With ``.ic`` the same stepping took 915 s.

The bench therefore holds each cell's Q and VDDA with a behavioural source of 1 S to its level,
scaled by a control that falls from 1 V to 0 V in the first 10 ps. Once it is 0 V the sources
carry no current and add no conductance, so the supply current is untouched. A start that fails,
for example a hold at the wrong value or an operating point that ends in ngspice's transient
fallback with the cells let go, shows as start errors, so such a run cannot pass.

Such holds stop plain Newton iteration from converging even at tt, where the ``.ic`` version
needed no gmin stepping (57 iterations in run ops_before_ret_tt against 922 and 23 s in
ops_ret_tt). Weaker holds do not pay. With holds of 1 mS the power bench's operating point
converged by plain Newton iteration at tt (run opx_pow_op_g1m, where 10 mS and 1 S did not), but
gmin stepping starts at 1 mS on every node. With such holds it failed in the standby bench at tt
and ff, and the retention run at tt stopped 3 fs into its transient with its timestep too small
(runs ops3_leak_tt, ops3_leak_ff and ops2_ret_tt).

The registers and output latches are held the same way, at rest: the master node of every A, D,
READ and WRITE register low and every output latch with Q low. In RET and SLEEP the internal clock
is high, so each of them is a loop that keeps what the operating point gives it, and that depends
on the algorithm. With the cells alone held, plain Newton iteration converged at ss and fs and left
output latches balanced at their trip point. At ss one of them took over a cycle to settle, which
counted 64 errors in the held cycles, and the retention current read 0.0192 uA at ss and
0.0684 uA at fs, against 0.0024 and 0.044 uA with ``.ic`` (runs ops7_ret_ss and ops7_ret_fs).

The standby bench holds only its cells. With the registers and latches held as well its operating
point converged at ff in 69 plain Newton iterations (run ops4_leak_ff), but failed at tt by gmin
and source stepping alike, whether the latches were held on QN or QI and the cells on Q or QB (runs
ops4_leak_tt and ops5_leak_tt). Left to gmin stepping, its registers came out low and its even
output latches at their trip point at tt, where plain Newton iteration with ``.ic`` had left every
A and D register high and those latches set, and the standby current at tt fell by 10 % (runs
ops_before_leak_tt and ops_leak_tt).

Steps of 20 ns in the quiet waits cut the transient by 8 % at sf but moved entry_wde_after_wwl_ns
by 3 % at tt (0.5899 ns at 5 ns steps and 0.5702 ns at 20 ns, runs ops7_ret5n_tt and ops_ret_tt,
both without the register and latch holds), so the waits keep steps of 5 ns.

.. list-table:: Retention bench with .ic (before) and with the holds (after)
   :header-rows: 1

   * - Corner, run
     - Operating point (iterations, s)
     - Transient (iterations, points, rejected, s)
     - retention_ua
     - entry_wde_after_wwl_ns
     - errors, start_errors, wake_ns
   * - sf, before (before_retention_sf, profiled outside the project)
     - 1899, 915
     - 19211, 3863, 560, 558
     - 0.0213508
     - 0.7257
     - 0, -, 470
   * - sf, after (ops8_ret_sf)
     - 1749, 49
     - 19287, 3895, 578, 468
     - 0.0213164
     - 0.7262
     - 0, 0, 470
   * - tt, before (ops_before_ret_tt)
     - 57, 17
     - 17839, 3894, 569, 404
     - 0.0196169
     - 0.6216
     - 0, -, 470
   * - tt, after (ops8_ret_tt)
     - 1898, 50
     - 17976, 3929, 590, 422
     - 0.0196123
     - 0.5023
     - 0, 0, 470
   * - ss, after (ops8_ret_ss)
     - 984, 23
     - 18616, 3955, 602, 462
     - 0.00240329
     - 0.8120
     - 0, 0, 470
   * - ff, after (ops8_ret_ff)
     - 1307, 33
     - 18029, 3932, 533, 442
     - 0.0781355
     - 0.3976
     - 0, 0, 470
   * - fs, after (ops8_ret_fs)
     - 5368, 142
     - 17379, 3831, 566, 421
     - 0.061987
     - 0.7471
     - 0, 0, 470

At fs the operating point failed by gmin and by source stepping, and ngspice's transient fallback
found it, with every hold in place (run ops8_ret_fs). The current at fs is 41 % above the
0.044 uA of the clean-clone CI of commit bda4ea0, which ran an earlier deck, and no run of the
present deck with ``.ic`` was made at fs, so the change is not yet explained. At ss and ff the
currents are within 0.2 % of that CI (0.0024 and 0.078 uA), and entry_wde_after_wwl_ns at ff is
within 1 % of its 0.40 ns.

entry_wde_after_wwl_ns moves by tens of picoseconds with anything that changes the time steps. At
tt it read 0.6216 ns with ``.ic``, 0.5899 and 0.5702 ns with the cells held at steps of 5 and
20 ns, and 0.6148 and 0.5023 ns with the registers and latches held as well at steps of 20 and
5 ns (runs ops_before_ret_tt, ops7_ret5n_tt, ops_ret_tt, ops4_ret_tt and ops8_ret_tt). The row
asks for more than 0 ns.

What was not run
----------------

The level and noise-margin benches are on the schematic, with no wiring on VDDA; the whole-macro
bench has the extracted column's wiring. The level was run at the five locked corners and at ff with
1.62 V, not at the other crossings. The whole-macro bench starts VDDA at the lowest level of the
three corners at 1.62 V (947 mV), because a deck parameter sees the supply and not the temperature,
so at sf and fs VDDA starts up to 48 mV low and drifts up during the hold.
