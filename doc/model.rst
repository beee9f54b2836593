Real-number model
=================

``model/hinread_model.sv`` has the macro's pins and behaves like its read path written out as
equations. Inputs are captured on the rising edge of CLK. A write stores D one write time later. A
read gives every column a ``real`` read bitline, which stays at VDD until RWL rises and then falls
along a straight line, steep for a stored 0 (the read port's current into the RBL capacitance) and
shallow for a stored 1 (the leakage of the idle read ports):

.. code-block:: text

   RBL(t) = VDD - kick - slope * (t - t_rwl),   clamped to [0, VDD]

VREF is the ladder tap of REF less the droop that the 16 pairs draw from it while sensing. After a
change of REF it relaxes to the new tap with the reference's time constant tau_ref. The pair
integrates RBL - VREF - trip onto its output from the fall of EQ to the rise of LAT:

.. code-block:: text

   V_pair = gm / c_out * integral from t_eq to t_lat of (RBL(t) - VREF - trip) dt

The latch passes the sign of V_pair to Q one LAT-to-Q delay after LAT. The read access of the model
is therefore t_lat + t_q. A testbench can call ``decide(column, code, bit)``, the settled read of one
bit, to get the pass mask it expects from the screen.

SLEEP and retention
-------------------

The model has the macro's RET pin after SLEEP. The ladder's enable is at the bottom of the string,
so in SLEEP no current flows in the string and VREF floats up to VDD. RET implies SLEEP for the
reference. Once SLEEP or RET is high and no access is running, the model's VREF relaxes toward VDD,
and once both are low again it relaxes back to the tap of REF:

.. code-block:: text

   in SLEEP or RET:  VREF(t) = VDD + (V0 - VDD) * exp(-t / tau_sleepK)
   after both fall:  VREF(t) = tapK + (V1 - tapK) * exp(-t / tau_wakeK)

Here K is the code on REF and V0 and V1 are the levels at the switch. Both time constants grow
with the code, because a higher code puts more of the string between VREF and VDD (tau_sleep3 is
206 ns and tau_sleep7 376 ns at tt, run mdl_model_tt). As in the macro, which switches its
reference and header only once its one-shot is idle, an access already running when SLEEP or RET
rises completes on the old reference. The data are kept in both modes. The model has no array
supply, so it does not check the retention voltage.

An access (EN high at a rising edge of CLK) while SLEEP or RET is high or unknown, or less than
``WAKE_NS`` (2000 ns, the wait the datasheet gives) after the later of the two fell, is refused.
The model prints a line with ``warning``, the time and the reason, and sets every Q bit to X. A
write refused while SLEEP or RET is high leaves the memory as it was, because the macro gates new
requests then. A write in the wake time is carried out by the macro, possibly on an array supply
that has not recovered from retention, so the model marks that word X.

For example, VREF at code 3 is 160 mV above its tap when SLEEP falls and still 54 mV above it
200 ns later (tt, the SLEEP run of mdl_model_tt), so a read then would get the stored 1s wrong.
The model refuses it. The Icarus cases in ``model/sleep_tb.sv``, run by
``tests/test_model_sleep.py``, hold the model to these rules: that read and the same after RET
give X and one warning, a read 2 us after SLEEP or RET falls is right, a read that starts 1 ns
before RET rises completes right on the tap, a write in retention is refused and leaves the word as
it was, and a write 200 ns after SLEEP falls leaves the word X.

Parameters
----------

``model/characterise.py`` simulates the blocks at the corner in hand, through the sign-off command's
header and netlist (the drawn column is its extracted netlist), and writes the parameter file, one
``name value`` line each in SI units. The model stops with an error that names the file for a file
it can't open, a line it can't read, an unknown or repeated figure, or a figure left out. A line
``column N figure value`` overrides one column's bitline figures, which the screen's testbench uses
for its weak columns.

.. list-table::
   :header-rows: 1

   * - Figures
     - Block simulation
   * - t_pre, t_rwl, t_eq, t_lat (after CLK)
     - the drawn column with the control, row decoder, ladder, bias, 15 lighter load columns and the
       output latch, the checkerboard stored, words 0 and 1 read at code 3
   * - read_slope, read_kick
     - the same read, a line through the stored 0's fall from RWL until 0.6 V below VDD
   * - leak_slope, leak_kick
     - the same read, a line through the stored 1 from 0.1 ns after RWL to LAT
   * - droop
     - the same read, the ladder tap less VREF at LAT
   * - t_write
     - the same run, CLK to the written cell's storage node at half the supply
   * - tap0 to tap7, tau_ref
     - the ladder and bias with the 16 pairs' gates on VREF, at rest and after REF steps from 0 to 7
   * - tau_sleep0 to tau_sleep7, tau_wake0 to tau_wake7
     - the same ladder and bias, each code in turn with SLEEP high for 2 us, the time VREF takes to
       come within 1/e of VDD after SLEEP rises and of its tap after SLEEP falls
   * - trip
     - the drawn column with its word lines low, the read's edges from sources, and RBL driven
       through 1 kohm on a ramp from VDD at PRE_B to a level near the tap at LAT; the level is
       bisected to the flip of the decision, and trip is the mean of RBL - VREF from EQ to LAT there
   * - t_q
     - the same fixture with RBL ending 150 mV above and below the tap, LAT to Q within 10 % of its
       final level, the slower of the two
   * - gm, c_out
     - gm from two operating points with RBL 5 mV either side of the tap and the pair's output held
       at the diode's level; c_out from gm and the pair's output swing on the 150 mV ramp

The stored 0's line ends at 0 V, while the transistors' bitline levels out near 0.3 V by LAT. Both are
more than 1.2 V below every tap, so no decision moves.

The model takes its stored 1's line from the leakiest read of the characterisation, which is the
first read after the idle cycles. A stored 1 read right after a stored 0 ends about 30 mV higher at
LAT, because the pair's kickback onto the floating RBL differs with the previous read (window bench,
plain column at code 0: 31 mV after idle, 62 mV after a stored 0, run win_window4), so the model's
stored 1 is the pessimistic one.

Benches
-------

The command bench ``model`` characterises the blocks at the corner, reads the checkerboard in words
0 and 1 with the model in Icarus (``model/read_tb.sv``), and reads them with the transistors in the
same fixture as the block read, Q with its 20 fF load. It prints both read accesses, CLK to Q within
10 % of its final level on the reads whose Q changes, and error_pct. At tt (run mdl_model_tt) the
model gives 2.860 ns and the transistors 2.885 ns, an error of 0.88 % against the specification's
15 %.

The same bench holds the model's VREF against the transistors through SLEEP. The SLEEP run of the
characterisation (a 2 us pulse at each code in turn) is replayed on the model in Icarus
(``model/wake_tb.sv``), and for each code the bench prints wake_error_mv, the largest difference
between the two VREFs at 0, 100, 200, 500, 1000 and 2000 ns after SLEEP falls. We hold it to a
quarter of a ladder step, 10 mV at 1.8 V, the band of the reference's settling rows. At tt (run
mdl_model_tt) the largest was 2.02 mV, at code 0 200 ns after the fall, and at code 3 it was
1.39 mV. A model that took VREF to 0 V in SLEEP would be off by the whole tap at the fall. The
bench took 10 CPU minutes on one core in that run, 37 s of it the SLEEP run.

The command bench ``reference`` runs the ladder alone at every corner and prints how long VREF takes
to come within a quarter of a ladder step of its tap after REF steps from code 0 to 7, and after
SLEEP falls at code 7. The screen's wait of 100 clocks must cover the first at its fastest clock of
50 MHz (2 us), and the datasheet gives the same 2 us after SLEEP falls. In run ref_reference the slowest corner
was ss, with 1410 ns after the code change and 1438 ns after SLEEP.

The command bench ``window`` characterises the model, once for the plain column and once with a
leakage path from RBL to VSS placed in the bench (a 250 um res_high_po, which droops a stored 1 by
about 150 mV by LAT), and runs the screen on the model for each (``model/window_tb.sv``). Beside it,
it reads the checkerboard and its inverse in words 0 and 1 of the drawn column at each of the eight
codes on transistors, 32 short runs three at a time, and takes the codes at which every read was
right. error_steps is the larger difference of the two windows' ends, and a window with no passing
code counts as lo 8 and hi -1. At tt (run win_window4) the plain column passes at every code on both
(0 steps), and the stressed column from code 4 on the transistors and from code 3 on the model (1
step, against the specification's one step): at code 3 the transistors' first read of the stored 1
ends 13 mV below VREF, and the model's line ends 4 mV below it but spends the integration window
above it. About 10 mV of that difference is the time step. The characterisation's read caps the
step at 50 ps, and the 32 sweep runs keep ngspice's own step to stay short, and the same stored 1
ends at 1.636 V in the first and 1.625 V in the second (the time-step item of the pending list).
The same bench at 1.62 V gives the same picture one code higher, lo 5 on the transistors and 4 on
the model (run ds_window_1v62). The bench writes every read's RBL - VREF at LAT to window.csv and takes about 7 minutes
on four cores.

Planted fault
-------------

The fault ``reference_switch_length`` types the length of the code 7 tap switch as 1.5 um in place
of 0.15 um. The model's tau_ref moves from 317 ns to 640 ns at tt (model bench on a patched copy,
run fa_model_switch), and the reference bench's settling after REF steps to code 7 reaches 3693 ns
at ss, so the row reference_settle_code fails. The model's own rows stay met under this slip
(1.21 %), because the model is characterised through the same netlist and carries it. The same held
for EQ released at LAT (EQ's start typed as tap 3), which moved t_eq from 1.84 to 2.24 ns while the
model stayed within 1.55 % of the transistors (run fa_model). A slip that fails model_agreement or
window_match has to reach something the model's equations leave out, and none was found.
