Read timing
===========

A read is timed by one delay line in the control block. CLK is buffered to CLOCK, which clocks the
access flop (READ). TAIL follows READ directly, and every later edge is one window of the delay
line, from the rise of one tap to the rise of another (spice/hinread_control.spice). A stage of the
line is about 0.37 ns at tt and 0.6 ns at ss.

The table gives each edge in ns after CLK rises at the pin (50 %), the latest of the four reads of
the timing bench (words 0x5555, 0xAAAA, 0x0000 and 0xFFFF, schematic with estimated wire loads),
before and after the retiming. It was made by ``tools/timing_table.py`` from the runs named in the
heading (``signoff sim signoff/hinread.toml timing --corner C --out build/runs/RUN``, a bench now run from ``datasheet/hinread_datasheet.toml``). Q is the
slowest output that changes, taken within 10 % of its final level, as the access time is.

.. list-table:: Read edges (ns after CLK)
   :header-rows: 1

   * - Edge
     - tt before (fifth_timing_tt)
     - tt after (fifth_timing2)
     - ss before (fifth_timing_ss)
     - ss after (fifth_timing2)
     - ff before (fifth_timing_ff)
     - ff after (fifth_timing2_ff)
   * - CLOCK rise
     - 0.10
     - 0.10
     - 0.14
     - 0.14
     - 0.09
     - 0.09
   * - access flop (READ) rise
     - 0.38
     - 0.38
     - 0.57
     - 0.57
     - 0.30
     - 0.30
   * - TAIL rise
     - 0.64
     - 0.64
     - 0.98
     - 0.98
     - 0.50
     - 0.50
   * - PRE_B rise
     - 1.43
     - 1.43
     - 2.18
     - 2.17
     - 1.09
     - 1.09
   * - RDP rise
     - 1.40
     - 1.40
     - 2.15
     - 2.15
     - 1.07
     - 1.07
   * - RWL rise
     - 1.53
     - 1.53
     - 2.33
     - 2.32
     - 1.17
     - 1.17
   * - EQ fall
     - 2.52
     - 1.87
     - 3.70
     - 2.77
     - 1.96
     - 1.43
   * - LAT rise
     - 3.05
     - 2.35
     - 4.55
     - 3.50
     - 2.36
     - 1.80
   * - sense latch output rise
     - 3.33
     - 2.63
     - 5.15
     - 4.17
     - 2.57
     - 2.01
   * - Q within 10 % of its final level
     - 3.52
     - 2.82
     - 5.42
     - 4.42
     - 2.74
     - 2.17

Before the retiming, RWL to LAT took 2.2 ns at ss, although a stored 0 is 80 mV below VREF about
0.2 ns after RWL. EQ now falls at tap 2 and LAT rises at tap 3, two stages earlier than before, so
RWL to LAT is 1.2 ns at ss and 0.6 ns at ff, with EQ released about 0.7 ns (ss) and 0.35 ns (ff)
before LAT. The pair's output difference at LAT stays at 168 mV or more at every corner, and the
stored-1 margin at 131 mV or more (timing bench, runs fifth_timing2 and fifth_timing2_ff).

PRE_B still rises about 1.2 ns after TAIL at ss. Releasing it one stage earlier (tap 0) gave 3.71 ns
at ss, but the stored-1 margin fell to 83 mV at ss and sf (runs fifth_tapC_ss and fifth_tapC_sf),
because the RBL again follows the pair's common source as it settles after TAIL rises. That edge
stays where it is.

The sense latch takes 0.4 to 0.7 ns to resolve at ss, slower for a stored 0, where the pair's
output node ``out`` is pulled near the common source and one latch input is weak. A latch clock
device of twice the width gained nothing (4.46 ns at ss, run fifth_tapD_ss).
