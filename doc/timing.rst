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

hvt devices
-----------

Every PMOS that can be off in SLEEP became pfet_01v8_hvt to bring the standby current under 1 uA
(doc/standby.rst). About eleven rising edges between CLK and Q are made by such devices, and an hvt
device keeps only 0.65 of the drive at ss and -20 C, so the timing bench was run at ss before the
change was adopted. The first cut, with every such PMOS hvt and the line and wordline drivers 1.5
times wider, put Q at 5.21 ns, 0.51 ns later than before. Two changes won most of it back. The
predriver's PMOS went back to 2 um, since it only sets the lines' falling edges, and its NMOS went
from 1.0 to 1.5 um for the wider line driver's gate. The delay line's first chain went from seven
inverters to three, which moves every tap earlier by the time the hvt inverters lost and leaves PRE_B
1.15 ns after TAIL, against 1.19 ns before.

.. list-table:: Read edges at ss, latest of the four reads, before and after the hvt devices
   :header-rows: 1

   * - Edge (ns after CLK)
     - before (base_timing_ss)
     - hvt, first cut (hvt_timing_ss)
     - hvt, adopted (hvt4_timing_ss)
   * - CLOCK rise
     - 0.14
     - 0.16
     - 0.16
   * - access flop (READ) rise
     - 0.57
     - 0.64
     - 0.64
   * - TAIL rise
     - 1.03
     - 1.16
     - 1.13
   * - PRE_B rise
     - 2.22
     - 2.55
     - 2.28
   * - RDP rise
     - 2.15
     - 2.48
     - 2.21
   * - RWL rise
     - 2.38
     - 2.74
     - 2.45
   * - EQ fall
     - 2.80
     - 3.10
     - 2.90
   * - LAT rise
     - 3.53
     - 3.85
     - 3.58
   * - sense latch output rise
     - 4.41
     - 4.87
     - 4.56
   * - slowest changing Q within 10 % of its final level
     - 4.70
     - 5.21
     - 4.88

In the adopted version RWL rises 0.07 ns later than before and LAT 0.05 ns later. The sense latch's
output inverter, now hvt, adds 0.10 ns between LAT and its output, and the output latch 0.03 ns.
Two further tries gave nothing. Releasing EQ earlier through a wider EQ predriver put Q at 4.93 ns
(run hvt5_timing_ss). The all-zeros read, the slowest in both runs, lost 0.06 ns, which we take to
mean that a stored 0 then starts to integrate while its RBL is still near VDD. A
1.5 times wider PMOS in the sense latch's output inverters put Q at 4.89 ns (run hvt6_timing_ss), as
it loads the latch's own nodes as much as it helps. The stored-1 margin at ss is 123.5 mV against
123.0 mV before (runs hvt4_timing_ss and base_timing_ss).
