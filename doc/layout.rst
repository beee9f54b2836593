Column layout
=============

One column of hinread is drawn by ``layout/column.py`` with gdstk and written to
``build/gds/hinread_column.gds`` by ``make layout``. It holds exactly the netlist of the column
subcircuit: sixteen 8T cells on one read bitline (RBL), the RBL precharge PMOS and the sense
amplifier. The column is 4.60 um wide and 122.99 um tall (565.75 um2, run ``h1_lay_check``), and
columns abut side by side without mirroring.

.. image:: column_layout.png

The picture is made by ``python3 layout/render.py`` from the built GDS.

Every device size is in the ``SIZES`` table at the top of the script, as the total W and L of the
netlist device, so a size change is a one-line edit. The finger widths follow from it: the pair and
mirror devices are split into eight fingers, the tail cascode and foot into units of the tail
source's width, and the equaliser PMOS into up to 1.25 um fingers on each side.

Bit cells
---------

The cell is drawn once under the ordinary logic rules and is 4.60 um by 3.44 um. The write core
sits on one NMOS strip (WBL, WWL, Q, QB, VSS, Q, QB, WWL, WBLB), the read port on a second strip
beside it, and the two pull-ups above in the n-well. Every other cell is mirrored, so neighbours
share the VSS rail with its substrate ties and the VDDA rail with its well ties. The cells' n-well
is on VDDA and runs across the column.

The pull-ups are pfet_01v8_hvt, because one of the two is off whenever the cell holds data. Their
hvtp runs the full width of the cell from the well edge to the VDDA rail, so it merges with the
mirrored neighbour's and with the next column's, and the array carries one hvtp strip for each pair
of cells.

Word lines RWL and WWL and both rails run across on metal 1. The bit lines run along the column on
metal 2 in the order WBL, VDDA, WBLB, RBL, VSS, so RBL lies between WBLB and a VSS line and never
beside another column. Q is joined to its gate by li and to the pull-up on metal 1, and QB the other
way round.

Precharge and RBL
-----------------

The precharge PMOS (2 / 0.15) has its own n-well on VDD between the array and the sense amplifier.
Below the array RBL moves from the cells' track to the centre of the column, where it runs down to
the input pair between the pair's own tracks.

Sense amplifier
---------------

The sense amplifier is 64 um long and is built from strips of fingers with their gates across the
column, so every strip fits the pitch. Ten metal-2 tracks run along it, metal-3 lines carry the
shared inputs across (VREF, TAIL, EQ, LAT, VBN, VBC, PRE_B and the supplies), and two metal-4 straps
join every VDD and every VSS line. From the top:

.. list-table::
   :header-rows: 1

   * - Block
     - Arrangement
   * - input pair M1, M2
     - two strips of finger pairs, ABBA beside BAAB, a shorted dummy at each end; INP and dummy pads
       in the centre of the column, INN pads at its edges
   * - mirror M3, M4 and balance device (lvt)
     - two strips, A B C C B A beside B A C C A B, dummies at the ends; the gates cross the centre
       of the column, so each row is one gate net
   * - equaliser PMOS and the EQ inverter
     - lvt fingers on both sides with their gates across the centre; the inverter's gate runs
       through the well edge, and its PMOS is hvt
   * - equaliser NMOS
     - one half on each side, straight between the diode and out tracks
   * - tail
     - one strip in the centre: cascode fingers, the eight source units between two dummies, then
       the keep-alive device and the foot switch
   * - StrongARM latch
     - input and clock fingers on two strips, the cross-coupled inverters with their gates through
       the well edge, resets and output inverters below; the output inverters' PMOS are hvt

The internal nodes (diode, out, common) stay on the inner tracks, and the edge tracks carry VREF or a
supply along the whole block, so they screen the inner tracks from the next column.

Three PMOS of the sense amplifier are off between reads and are hvt: the EQ inverter's PMOS and the
two output inverters' PMOS. Each gets a band of hvtp across the column, inside its n-well, with
0.18 um of hvtp beyond its gate. The EQ inverter's band sits 0.85 um below the lvtn of the
equaliser, against the 0.38 um that hvtp needs from lvtn. The output inverters' band ends 0.18 um
above their gates, so the reset PMOS above, which stay standard vt, are 0.49 um from hvtp and
0.67 um from the nearest hvt gate.

Ports and labels
----------------

Every port of the column is labelled in the top cell: RWL0 to RWL15 and WWL0 to WWL15 on their
metal-1 lines, WBL and WBLB on metal 2 at the top of the array, VDDA on a metal-1 rail, the shared
inputs and VDD and VSS on their metal-3 lines, and OUTP and OUTN on metal 2 at the output inverters.
The probed inner nets carry labels too: RBL, xsa/diode, xsa/out, xsa/common, xsa/source and the
storage node of each cell (xcell0/Q to xcell15/Q). With these labels drc, lvs and pex still pass.

Checks and results
------------------

The column is judged by ``signoff run signoff/hinread_column.toml --only drc,lvs,pex``, which passes
in run ``h1_lay_check``, with the hvt devices: Magic's full rules and the kit's KLayout deck find no
error, LVS matches all 165 devices (35 of them pfet_01v8_hvt) and the capacitance-only extraction
passes.

The sign-off's KLayout deck (``sky130A_mr.drc``) checks hvtp only for width and spacing, and it has
no rule for the spacing of npc to a gate. The kit's other KLayout deck, ``sky130A.lydrc``, has both.
A copy of it with its front-end rules switched on (``FEOL = true``) and one thread, run as ``klayout
-b -rd input=GDS -rd report=FILE -r COPY``, finds no error in the column. Before the npc around the
poly pads was trimmed to 0.1 um beyond the licon, it found 51 npc.4 errors (npc 0.08 um from a
gate, against 0.09 um) in the sense amplifier, which neither sign-off deck reports. The trim changes
no extracted capacitance. ``tests/test_layout_thresholds.py`` builds the column and checks that the
gates under hvtp are the 35 hvt devices of the netlists, with the enclosure and spacings given above.

``signoff extract signoff/hinread_column.toml hinread_column`` writes
``build/extracted/hinread_column.spice``, and the estimated wire loads of the schematic are gone
because this netlist carries the real wiring.

.. list-table:: Wiring capacitance in the extracted column, all capacitors on the net
   (``python3 layout/neighbours.py --totals build/extracted/hinread_column.spice`` after run
   ``h1_lay_check``), against the schematic's estimate before the column was drawn
   :header-rows: 1

   * - Net
     - Extracted, fF
     - Estimate, fF
   * - RBL
     - 16.60
     - 16.5 (110 um at 0.15 fF/um)
   * - WBL
     - 9.35
     - 16.5
   * - WBLB
     - 12.53
     - 16.5
   * - xsa/diode
     - 23.91
     - none
   * - xsa/out
     - 24.85
     - none
   * - xsa/common
     - 17.40
     - none

The bit lines came out near or under their estimate, because the column is 123 um long and the
write bit lines run on metal 2 beside supply lines. The sense amplifier's inner nodes had no
estimate at all, and their 17 to 25 fF is what the schematic missed: with the extracted column the
pair's output difference at LAT fell from 215 to 94 mV at tt and from 256 to 112 mV at ss, and access
at ss rose from 4.42 to 4.71 ns (timing bench, runs fifth_timing2 and fifth_ext_timing_ss).

Of the RBL total, 5.5 fF is to VSS, 4.9 fF to WBLB and 1.4 fF to diode. Note that diode and out
run on neighbouring tracks through the pair and the mirror, which puts 8.9 fF between them.

Neighbours
----------

``make neighbours`` places the column three times side by side as an array would, extracts the row
with Magic (capacitance only, script in ``build/neighbours/extract.tcl``) and prints the coupling
from the middle column's nets to every net of the other two columns, one total per side. The
extracted netlist stays in ``build/neighbours/neighbours.spice`` for a checkerboard simulation with
the victim in the middle.

.. list-table:: Coupling from the middle column to the columns beside it (run ``build/neighbours``)
   :header-rows: 1

   * - Middle column net
     - Left, fF
     - Right, fF
   * - RBL
     - 0.042
     - 0.164
   * - diode
     - 0.144
     - 0.208
   * - out
     - 0.173
     - 0.285
   * - common
     - 0.387
     - 0.198

Each side stays under the 0.5 fF budget. At 20 to 32 mV of margin for each fF between a floating
stored 1 and falling neighbours, the RBL's 0.21 fF in all is worth 4 to 7 mV, which the neighbour
read below bears out. Of the RBL figures, 0.042 fF on each side is to the
neighbour's RBL, and on the right 0.10 fF is to the neighbour's WBL, which is static during a read.

Column bench
------------

The column bench on the extracted column reads every bit right at every corner; its figures, with
the mismatch rows, are in the column testbench note (Column testbench, "Figures"). The checkerboard
with the victim in the middle is below (Neighbour read).

Planted fault
-------------

``tests/faults/cascode_gate_on_vbn.patch`` draws the metal-1 strap from the keep-alive gate up to
the cascode's bias jog instead of the units' jog, so VBC and VBN are shorted and the cascode gates
sit on VBN. In run ``lay_fault`` (``--only faults,drc,lvs``) LVS refuses it: "the ports VBN and VBC
are shorted".

Density rules and antennas are not checked by the sign-off command and were not run.

Neighbour read
--------------

``make neighbours-read`` reads the middle column of the extracted three-column row at sf (1.62 V,
-20 C) with the checkerboard in every word, so the middle column reads a stored 1 while both
neighbours' RBLs fall and a stored 0 while both stay high. ``tools/gen_neighbour_bench.py wrap``
turns ``build/neighbours/neighbours.spice`` into the subcircuit ``neighbour_row``, with WBL, WBLB,
OUTP and OUTN once for each column (``L_``, ``M_``, ``R_``) and every shared net once under its bare
name. It stops if a port is missing or is found under more than one column's name. It also writes
``neighbour_row_uncoupled.spice``, the same row with every capacitor between two columns left out
(3.768 fF), which is the reference for the cost of the coupling.

The bench, ``bench/neighbours.sp`` in ``crossings/hinread_neighbours.toml``, is the column bench with
the row in place of the single column. Each of the three columns has its own write driver (D0 to D2)
and output latch with 20 fF on Q, and the other 13 columns are the column bench's load columns. All
16 words are written, then words 14 and 0 (middle column 0) and 1 and 15 (middle column 1) are read.
The row is the extracted netlist, and the control, decoder, ladder, bias, drivers, latches and load
columns are schematics.

.. list-table:: Middle column at sf, least margin of the two reads of each state, no mismatch
   :header-rows: 1

   * - Case
     - Stored 1, mV
     - Stored 0, mV
     - Errors
     - Run
   * - beside the drawn neighbours
     - 146.89
     - 1464.9
     - 0
     - ``nb_neighbours_sf``
   * - same row, no capacitance between columns
     - 150.76
     - 1465.2
     - 0
     - ``nb_uncoupled_sf``

The coupling costs a stored 1 3.9 mV at word 1 (146.89 against 150.81 mV) and 3.5 mV at word 15
(147.26 against 150.76 mV). A stored 0 loses 0.3 mV. The neighbours' RBLs had fallen by at least
1613 mV at LAT, and every bit of the three columns was read right.

The configuration runs ngspice with reltol=1e-4 because the default of 1e-3 is too coarse for a
floating RBL. At the default, the stored 1 of word 1 in the uncoupled row read 140.79 mV with the
capacitor cards in one order and 138.63 mV in another (runs ``nb_tol3_old_sf`` and
``nb_tol3_new_sf``), against 150.81 mV at 1e-4. At 1e-4 the coupled row gave the same margins to
0.01 mV with its cards in reverse order (run ``nb_tol_rev_sf``). At 1e-5 the stored 1 of word 1
read 147.41 mV coupled and 151.32 mV uncoupled (runs ``nb_tol5_coupled_sf`` and ``nb_tol5_sf``), so
the coupling's cost is 3.9 mV at both tolerances. These runs use a copy of the configuration that
differs only in reltol and in the row's file.

The column bench at sf (run ``nb_column_sf``, default reltol) gives 130.61 mV for a stored 1 and
1460.6 mV for a stored 0. Its stored 1 is the lone 1 among 15 stored 0s, which leaks more than the
checkerboard's eight, so it stays the column's worst case. With reltol=1e-4 the same read gives
135.41 mV (run ``nb_column_tol_sf``, a copy of the column configuration with only that option
added).

Only sf was run, without mismatch, and only with the victim in the middle of three columns.
