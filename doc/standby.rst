Standby current
===============

In SLEEP the ladder, the bias lines and the tails are off, the clock is held at its input, and what
the macro draws is the leakage of its cells and periphery. The specification's stretch row asks for
at most 1 uA at ff, 1.98 V and 85 C. The macro drew about 18 uA there, and now draws 0.035 uA with
CLK running at 20 MHz and every input toggling.

Where the current went
----------------------

Nearly all of the 18 uA was subthreshold leakage of pfet_01v8 devices drawn at 0.15 um that sit off
while the macro is idle. At ff and 85 C with the full supply across it such a device leaks about
57 nA per um of width, against 0.095 nA per um for a pfet_01v8_hvt of the same size and 0.0045 nA
per um for a pfet_01v8 at 0.25 um (single devices at VGS = 0, scratch deck outside the project).
The hvt device keeps 0.65 of the drive at ss and -20 C, the long one 0.51, and the hvt device adds
no gate capacitance, so every PMOS that can be off in SLEEP is now hvt:

- the cell's two pull-ups,
- every PMOS of the logic cells (inverter, NAND, NOR, registers, predriver and line driver), the
  wordline drivers, the write drivers and the output latches,
- the sense amplifier's equaliser inverter and its two output inverters,
- the ladder's code decoder, enable and plate-switch drive, and the bias switches.

The precharge device, the sense latch's reset and cross-coupled PMOS, the ladder's tap and plate
switches and the lvt mirror stay as they were, because they are on in SLEEP or have no voltage
across them. Where an hvt device sits on the read path it was widened by 1.5 (line drivers, wordline
drivers, the access flop's output stack and the Q driver),
and the delay line's first chain was shortened, as ``doc/timing.rst`` shows edge by edge.

The clock is gated at its input in SLEEP and RET, with the internal clock held high so every
register's master stays closed, and SLEEP and RET block the access requests ahead of the access
flops. The review of the plan put a clock left running at about 8 uA at 20 MHz in the clock tree and
the 22 registers, and without the gate a write could start in SLEEP.

Split by block
--------------

``bench/leakage_split.sp`` runs the standby bench's schedule with each block's supply pin hung from
the main supply through its own 0 V source, whose current is averaged over the same window.
``tools/gen_leakage_split.py`` types it out from the macro's top level and the standby bench. It
has no row and runs with ``signoff sim datasheet/hinread_datasheet.toml leakage_split --corner ff``.
The array's branch is the retention block's VDD pin, which feeds the cells through the header.

.. list-table:: Standby current at ff, 1.98 V, 85 C, checkerboard stored, by supply branch (uA)
   :header-rows: 1

   * - Block
     - Before, CLK stopped (off_leakage_split_ff)
     - After, CLK at 20 MHz, inputs toggling (r5_leakage_split_ff)
   * - bit cells, 256
     - 0.95
     - 0.0106
   * - row decoder and wordline drivers
     - 6.41
     - 0.0027
   * - input registers, clock gate and read and write timing
     - 5.29
     - 0.0080
   * - sense amplifiers and RBL precharge
     - 3.94
     - 0.0077
   * - write drivers
     - 0.30
     - 0.0068
   * - output latches and Q drivers
     - 1.02
     - 0.0030
   * - ladder and bias
     - 0.37
     - 0.0010
   * - total
     - 18.27
     - 0.0398

The after column was averaged over the bench's earlier window of twelve cycles, which did not hold
whole periods of the toggling pins (see below), so each branch may carry a few nA of coupled charge
from the pins' edges; it was not run again with the present window. The before column is the split
of the design before the hvt change, with CLK stopped. It was run on
2026-12-25 and is not repeated here because that design has no RET pin. The write drivers now hold
the write bitlines through hvt pull-ups, and what is left in that branch is the leakage of the
cells' write access devices, which the write drivers supply.

The standby bench
-----------------

``bench/leakage.sp`` starts with SLEEP high, so its operating point already has the reference and
the bias off and needs no wait for VREF to rise. Every cell's Q is held at the checkerboard at the
array's own supply through the operating point and let go 10 ps into the run, which back-drives
nothing because the header holds VDDA at VDD in SLEEP. The registers and output latches keep what
the operating point gives them, which depends on its algorithm. At tt that moved the standby current
by 10 % (doc/retention.rst). The holds are behavioural sources rather than .ic, which costs ngspice
a search over every equation of the macro for each held node at every Newton iteration
(doc/retention.rst). The post script ``tools/standby_start.py`` reads every cell at the first clock
edge, prints the count that are off the checkerboard as ``start_errors``, and fails the bench if
there is any, so a run that starts wrong gives no standby figure. CLK runs at 20 MHz and EN, WE, A
and D change in a four-cycle pattern of two writes, a read and an idle cycle, none of which may
reach the array. The current is averaged over three whole periods of that pattern, from 1 ns after a
clock edge to 1 ns after the edge twelve cycles later, with every pin at the same level at both
ends. A pin's edge couples tens of fC onto the supply through the gates' overlap capacitance, so a
window that ends with the pins elsewhere than where it started reads that charge as current. The
macro draws 0.0347 uA at ff and 0.0010 uA at tt (runs ops_leak_ff and ops_leak_tt). With the cells
set by .ic it drew 0.0011 uA at tt, with the A and D registers that plain Newton iteration had left
high (run ops_before_leak_tt).

Retention mode
--------------

RET lowers the array supply to about one diode drop below VDD (doc/retention.rst). With hvt pull-ups
the array itself leaks only about 10 nA at ff, so retention saves little current at this size of
array, and its bleed, which must stay above the simulator's gmin at the cold corners, costs more
than it saves when hot. The mode keeps its value for a larger array or a cell with faster pull-ups.
