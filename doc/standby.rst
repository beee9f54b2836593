Standby current
===============

In SLEEP the ladder, the bias lines and the tails are off, and what the macro draws is the leakage of
its cells and periphery. The specification's stretch row asks for at most 1 uA at ff, 1.98 V and
85 C, and the macro draws about 18 uA there. This note splits that current by block and says what
would bring it under 1 uA. It feeds the planned retention mode.

Split by block
--------------

The standby bench writes the checkerboard to all 16 words, raises SLEEP and averages the supply
current over the last 200 ns of a 1.5 us wait. ``bench/leakage_split.sp`` runs the same schedule, but
each block's supply pin hangs from the main supply through its own 0 V source, whose current is
averaged over the same window. ``tools/gen_leakage_split.py`` types it out from the macro's top level
and from the standby bench, so both follow those generators. It has no row and runs with
``signoff sim datasheet/hinread_datasheet.toml leakage_split --corner ff``.

.. list-table:: Standby current at ff, 1.98 V, 85 C, checkerboard stored, by supply branch
   (run off_leakage_split_ff)
   :header-rows: 1

   * - Block
     - Current (uA)
   * - bit cells, 256 (column VDDA)
     - 0.95
   * - row decoder and wordline drivers
     - 6.41
   * - input registers and read and write timing
     - 5.29
   * - sense amplifiers and RBL precharge (column VDD)
     - 3.94
   * - write drivers
     - 0.30
   * - output latches and Q drivers
     - 1.02
   * - ladder and bias
     - 0.37
   * - total
     - 18.27

Note that a current that crosses from one block into another is charged to the block whose supply
feeds it. The read ports of the cells leak from RBL, which the precharge device holds at VDD, so
they count under the sense amplifiers. The write bitlines are held high by the write drivers, so the
leakage of the cells' write access devices counts under the write drivers. The total is 0.7 uA
above the 17.6 uA of run fourth_leakage_ff, which was made before the equaliser's local inverter was
doubled. Its PMOS, off between reads, adds 0.84 um to each column.

Where the current goes
----------------------

Nearly all of it is subthreshold leakage of pfet_01v8 devices drawn at the minimum length of
0.15 um that sit off in SLEEP. At ff and 85 C with the full supply across them, such devices leak
37 to 52 nA per um of width from 0.84 um upwards and 8.8 nA per um at 0.42 um. At 0.25 um the same
devices leak under 0.01 nA per um (0.12 nA per um at 0.42 um), and nfet_01v8 at 0.15 um leaks
0.05 nA per um (single devices at VGS = 0, run off_devleak_ff). The split follows from the widths:

- Each cell has one pull-up of 0.42 um by 0.15 um off, which gives 256 x 0.42 um x 8.8 nA/um =
  0.94 uA.
- Every wordline driver rests with its wordline low, so its PMOS of 4 um (read) or 5.5 um (write)
  is off. Sixteen rows give 152 um, about 6 uA.
- In each sense amplifier the two output inverters (OUTP and OUTN low at reset) and the equaliser's
  inverter (EQ high between reads) hold a 1.68 um PMOS off, about 0.25 uA a column.
- The control's line drivers, whose 8 um PMOS are off while their lines are low, and its registers
  make up most of the rest.

What would bring it to 1 uA
---------------------------

Three changes, roughly in order of their effect:

.. list-table:: Ways to lower the standby current, with the figures from scratch runs at ff, 85 C
   :header-rows: 1

   * - Change
     - Standby current
     - Cost
   * - Every pfet_01v8 in the macro drawn at 0.25 um instead of 0.15 um
     - 0.045 uA in all, array 0.017 uA (run off_leakage_longp_ff)
     - PMOS drive falls with the longer channel, so the drivers need more width to keep their edges;
       speed, power and write margin must be checked again at every corner
   * - Array supply lowered in SLEEP (retention)
     - array 0.46 uA at 1.2 V, 0.34 uA at 0.9 V, 0.27 uA at 0.7 V (run off_retention_ff)
     - a VDDA pin and a switch; the rest of the macro is unchanged
   * - Decoder, control, sense amplifiers and output latches behind a header switch opened by SLEEP
     - the header's own leakage, for example 0.07 nA per um for a pfet_01v8_hvt (run off_devleak_ff)
     - wordlines need a clamp to VSS in SLEEP, because a driver whose supply has collapsed leaves
       them floating; Q is not held in SLEEP unless the output latches stay on the main supply

The longer PMOS alone brings the macro well under the row, because it removes the one mechanism
behind almost all of the current. That scratch run copied every netlist with each pfet_01v8 of
0.15 um set to 0.25 um and widths unchanged; whether that macro still reads and writes in time was
not simulated, and its standby figure is an estimate of what the change is worth, not a design. In
practice only the devices that are off in SLEEP need the longer channel, and the cell's pull-up is
the one that costs area.

The lowered array supply alone is not enough, because the periphery draws more than 17 uA. The
retention run lowered VDDA in steps from 1.98 V to 0.7 V after SLEEP rose, and the four cells whose
nodes it saved still held their data at 0.7 V. That is a spot check, not a retention analysis, and
the hold noise margin at a lowered VDDA has not been simulated.

What was not run
----------------

The split and the scratch runs were made at ff and 85 C only, on the schematic with estimated wire
loads. The scratch decks (the lowered VDDA, the longer PMOS and the single devices) are not part of
the project. No change to the macro was made here.
