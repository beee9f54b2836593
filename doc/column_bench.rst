Column testbench
================

The locked row ``column_sense_margin`` is judged on the drawn column by itself, so
``bench/column.sp`` drives one ``hinread_column`` the way the macro does and loads its shared lines
as the other 15 columns would. The deck is typed out by ``tools/gen_column_bench.py`` and measured
by ``tools/column_measure.py``. It runs in the configuration ``signoff/hinread_column.toml``, which
simulates the extracted column once the layout exists and the schematic before.

What drives the column
----------------------

Every control line comes from the macro's own blocks, so the column sees the macro's timing at
each corner and follows any retiming of the control block without an edit to the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Lines
     - Source
   * - PRE_B, TAIL, EQ, LAT, RDP, WRP, WDE
     - ``hinread_control``, from CLK, EN, WE, A0 to A3 and D0 through 500 ohm with 100 ps edges,
       as in the macro bench. D1 to D15 are tied low through the same 500 ohm.
   * - RWL0 to RWL15, WWL0 to WWL15
     - ``hinread_rowdec``
   * - VREF
     - ``hinread_ladder`` at code 3, SLEEP low, with the top level's MIM capacitor from TAIL to VREF
   * - VBN, VBC
     - ``hinread_bias``, SLEEP low
   * - WBL, WBLB
     - ``hinread_wdriver`` on D0's register
   * - OUTP, OUTN
     - into ``hinread_qlatch``, whose Q carries 20 fF

What loads the shared lines
---------------------------

Each of the 15 other columns is a ``load_column`` defined in the deck. It has the column's RBL
precharge device, a real ``hinread_senseamp`` on PRE_B, TAIL, EQ, LAT, VREF, VBN and VBC, 16.5 fF
of bitline wire (the extracted column has 16.6 fF of wire on RBL) and one read port on each word
line that the bench reads. Its read ports share one driver, whose gate is driven through 500 ohm
with the level that the load cells' QB would have. The sense amplifier's outputs are left open
because no shared line sees them.

The loads on the other lines are lumped into devices of 15 times the width:

* every WWL carries two nfets of 8.25 um, one with its drain and source on VSS (access devices on
  the cells' low nodes, whose channel forms) and one on VDD (those on the high nodes);
* every RWL that the bench never raises carries one nfet of 6.3 um with drain and source on VSS;
* WDE carries the pull-up and pull-down gates of 15 write drivers (30 um pfet, two 30 um nfets).

The estimated wire loads of the top level (12 fF on each word line and control line, 8 fF on each
registered data bit, 15 fF on VREF) are copied from ``spice/hinread.spice``. The write bitlines of
the load columns are not modelled, because nothing shared sees them.

The data that the load columns hold matters. When the pairs of all 16 columns steer towards VREF,
they pull VREF down, which helps a stored 1 and hurts a stored 0. The load columns therefore hold
the same data as the column under test in the first two reads, and the checkerboard row (odd
columns inverted) in the last two.

Pattern
-------

The clock runs at 20 ns, as in the macro bench. Every word is written before the first read, so no
cell rests at its trip point and none depends on the operating point.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Cycles
     - Operation
     - Case printed
   * - 1, 2
     - idle
     -
   * - 3 to 18
     - write word 0 to 1 and words 1 to 15 to 0
     -
   * - 19, 20
     - idle
     -
   * - 21
     - read word 0, a 1 among 15 zeros
     - ``one_among_zeros``
   * - 22
     - read word 1, a 0 among zeros
     - ``zero_among_zeros``
   * - 23, 24
     - write word 1 to 1 and read it
     - ``written_one``
   * - 25, 26
     - write word 0 to 0 and read it
     - ``written_zero``

The lone 1 is the worst case for a 1, because the 15 other read ports of the column leak RBL down
and VREF, with every column reading 1, moves least. It is read after two idle cycles, as in a macro
that has been left idle. Q changes at every read, so an output that sticks is counted.

A version of the bench that set the cells by ``.ic`` instead of writing them ran a third as long,
but the levels are lost whenever the operating point fails. Of 31 mismatch samples at ss and sf
(run ``col_ic_column_mismatch``) one failed its operating point (sf, sample 8). Cell 1 came up
holding a 1, and its read as a 0 was counted as an error with a margin of -154 mV.

Writing the cells does not make the operating point itself reliable. With the write-first pattern
one of the 34 samples run (sf, sample 16, run ``col_w_column_mismatch``) failed every stepping
method of ngspice, then its transient operating point, and produced no waveform at all. The deck
therefore sets ``rshunt=1e12``, a 1 Tohm shunt from every node to ground, the same size as the
default gmin. In the mismatch run with the shunt (``col_r_column_mismatch``) the stepping methods
still fail in 5 of the 20 sf samples (6, 8, 14, 16 and 19), but the transient operating point then
succeeds in each, and since every cell is written before it is read, those samples read as well as
the others. The shunt moved the lone 1 by at most 4.2 mV and the written 1 by at most 2.4 mV (runs
``col_r_column_C`` against ``col_w_column_C``).

Figures
-------

Margins are taken at the 50 % rise of LAT in each read.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``margin_mv``
     - RBL - VREF for a stored 1 and VREF - RBL for a stored 0, least of each state (two values)
   * - ``margin1_mv``, ``margin0_mv``
     - the same, by state
   * - ``margin_CASE_mv``
     - each read, by case
   * - ``errors``
     - reads whose Q is more than 10 % of VDD from the right level 1 ns before the next clock edge
   * - ``vref_droop_mv``
     - largest drop of VREF below its ladder tap (tap 4) from CLK to LAT, over all reads

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Figure
     - Limit
     - Runs
   * - ``column_sense_margin`` (locked)
     - ``column.margin_mv``
     - at least 80 mV
     - every corner
   * - ``column_function_mismatch``
     - ``column.errors``
     - 0 bits
     - 20 fixed-seed mismatch samples at ss and at sf
   * - ``column_margin_mismatch``
     - ``column.margin_mv``
     - at least 80 mV
     - the same 40 runs

Results
-------

Each run is ``signoff sim signoff/hinread_column.toml column --corner C --samples 0 -j 1`` with
``--out build/runs/RUN``, and ``--schematic`` for the schematic. Margins are in mV. The stored-0
bitline is fully discharged by LAT at every corner, so that margin is far above the limit and only
its least value is given. CPU is the whole ``signoff sim`` command.

.. list-table:: Extracted column (runs ``col_r_column_C``)
   :header-rows: 1

   * - Corner
     - Lone 1
     - Written 1
     - Stored 0
     - Errors
     - VREF droop (mV)
     - CPU (s)
   * - tt
     - 160.8
     - 158.6
     - 1495.7
     - 0
     - 1.9
     - 145
   * - ss
     - 118.6
     - 142.3
     - 1353.3
     - 0
     - 1.7
     - 137
   * - ff
     - 172.8
     - 199.9
     - 1626.6
     - 0
     - 2.3
     - 145
   * - sf
     - 130.6
     - 150.7
     - 1460.6
     - 0
     - 3.5
     - 146
   * - fs
     - 135.7
     - 151.7
     - 1153.1
     - 0
     - 1.6
     - 132

The least stored-1 margin on the extracted column is 118.6 mV at ss, against 80 mV, and no read
was wrong at any corner. The schematic was not run with the final deck. With the ``.ic`` version
of the deck it gave 114.6 mV at sf and 159.5 to 241.8 mV at the other corners (runs
``col_ic_sch_column_C``). The schematic has had no wire load on RBL since the column was drawn.

On the extracted column the lone 1 (word 0, read after idle cycles) came out 16 to 27 mV below the
written 1 (word 1, read right after a write) at every corner but tt, where it is 2 mV above. The
difference is in RBL, not in VREF, which is within 2 mV of its tap at LAT in both reads. At ss RBL
sits 23 mV below VDD at LAT in the first read and 3 mV below in the second, and at ff it sits at
VDD in the first and 22 mV above in the second, pushed up by the edges that couple onto the
floating bitline. Which of the row, the idle time before the read or the write just before it
makes the difference has not been separated yet. Note that the extraction puts 4.9 fF of wiring
between RBL and WBLB and 1.36 fF between RBL and the mirror's diode node (``xsa_diode``).

With fixed-seed mismatch (run ``col_r_column_mismatch``, ``--corner sf,ss --samples 20 -j 2``) all
20 samples at sf read every bit right, with a least stored-1 margin of 122.5 mV (mean 131.7 mV,
standard deviation 4.7 mV), a least stored-0 margin of 1449.0 mV and at most 4.4 mV of VREF droop.
At ss the run was stopped after 11 of its 20 samples for lack of time. Those 11 read every bit
right, with a least stored-1 margin of 111.7 mV (mean 126.0 mV, standard deviation 7.2 mV) and a
least stored-0 margin of 1241.2 mV. The nine remaining ss samples have not been run with the final
deck. With the deck before the shunt, 14 ss samples gave no errors and at least 107.4 mV (run
``col_w_column_mismatch``). Note that the margin figure is RBL - VREF and does not contain the sense
amplifier's offset, which only the errors count can show.

Earlier versions
----------------

The first version of the deck wrote all 16 words, then read a 0 among 15 ones (the stored-0 worst
case) and a checkerboard as well, in 37 cycles, and read every 1 right after another read. It ran on
the netlists of that time, before the TAIL-to-VREF capacitor and the larger reference decoupling. On
the extracted column it gave a least stored-1 margin of 149.7 mV (ss) and a least stored-0 margin of
1086.4 mV (fs), with no errors and at most 9.3 mV of VREF droop (runs ``col_ext_column_C``). A 0
among ones never came within 1 V of the limit, so the present pattern leaves it out.

The ``.ic`` version described above gave 124.1 mV at sf as its least stored-1 margin on the
extracted column (runs ``col_ic_column_C``).

Cost
----

A run costs 132 to 146 s of CPU on the extracted column (table above), against the 40 s we aimed
for, and the configuration makes 45 runs (five corners and 40 mismatch samples). The deck holds
about 1,900 kit transistors: 628 in the control block, 312 in the decoder, 525 in the 15 load sense
amplifiers and the rest in the column, ladder, bias and loads. ngspice expands the kit's device
subcircuit, binned models and all, once for every instance, so the set-up time grows faster than
the count. To keep the count down, the load columns carry read ports only on the word lines that
the bench raises, and the other gate loads are lumped as described above. The 16 writes are most
of the remaining time, and they are kept because the ``.ic`` shortcut is not safe.

ngspice's ``bypass`` option saved about a fifth of the time of the first version, but it moved the
tt stored-1 margin from 169.7 to 162.1 mV (run ``col_column_tt`` against the same deck with
``bypass=1``, scratch run ``bypass_tt`` in ``build/col_scratch``), so it is not used.
