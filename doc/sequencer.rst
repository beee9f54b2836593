Read-margin screen
==================

Every column senses its read bitline against VREF, and REF[2:0] picks VREF from the ladder, code 0
near VDD and code 7 lowest. A column that reads right only over part of the codes has little read
margin, so stepping the code screens each column in production. The test-mode sequencer
``hinread_screen`` (``rtl/hinread_screen.sv``) does this on chip.

Operation
---------

On a start request the screen steps REF from code 0 to code 7. After each step it waits
SETTLE_CYCLES clocks for VREF, writes the checkerboard (even words 0x5555, odd words 0xAAAA) to all
16 words and reads them back, then writes the inverse and reads that back. A column passes at a
code when all 32 bits it returned at that code were right. When code 7 is done, the screen puts
back the code it saw on ``code`` at the start, waits SETTLE_CYCLES again with busy still high, and
then drops busy and raises done in the same clock.

Each code takes SETTLE_CYCLES + 71 clocks (64 accesses, the wait and the drain of the read
pipeline), and a whole screen keeps busy high for 9 × SETTLE_CYCLES + 569 clocks. With
SETTLE_CYCLES = 100 that is 1469 clocks, 29.4 us at 50 MHz.

The state machine runs on the rising edge and its commands leave on the falling edge, so the macro
sees half a period of setup and hold. Read data is sampled two rising edges after its command
leaves, a whole period after the macro captured the address. The clock period must therefore be
longer than the macro's read access (at most 6 ns), and we run at 20 ns.

start is sampled only in idle, on the rising edge. If start is still high when done rises, a new
screen begins on the next clock, so start is normally a pulse of one or a few clocks. While idle,
m_ref follows ``code``. rst_n is asynchronous and active low, and while it is low m_ref is code 3
and start is ignored.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - clock, 50 MHz in the testbench
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - screen request, sampled in idle
   * - code[2:0]
     - in
     - reference code of normal operation, put back after the screen
   * - busy
     - out
     - high from the rising edge that samples start until the screen ends
   * - done
     - out
     - high from the end of a screen until the next start
   * - m_en, m_we, m_a[3:0], m_d[15:0]
     - out
     - macro command (EN, WE, A, D), changed on the falling edge
   * - m_ref[2:0]
     - out
     - macro REF, the screen's code while busy and ``code`` otherwise
   * - m_q[15:0]
     - in
     - macro Q
   * - col[3:0]
     - in
     - column whose result is shown on lo, hi, none and gap
   * - lo[2:0], hi[2:0], none, gap
     - out
     - result of the selected column (combinational from col)
   * - SETTLE_CYCLES
     - parameter
     - clocks waited after each change of REF, default 100

Result
------

The screen keeps an 8-bit pass mask per column, bit k set when the column passed at code k. The
mask is cleared at start, so the result is meaningful only while done is high. The outputs describe
the mask of the column on col.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - none
     - the column passed at no code
   * - gap
     - the column passed at some codes, but not at every code between its lowest and highest pass
   * - lo
     - lowest code at which the column passed
   * - hi
     - highest code at which the column passed

lo and hi are valid only when none and gap are both low, and then the column passes at exactly
the codes lo to hi. For example, a column whose stored 1 leaks fails at codes 0 to 2 (mask
11111000 read from code 7 down to code 0) and reports lo 3, hi 7. A column whose stored 0
discharges too slowly and fails above code 4 reports lo 0, hi 4. A column with both faults may
report none.

Settle wait
-----------

VREF relaxes to a new tap with the reference's time constant, and a read taken before it has
settled is sensed against the wrong level, which shows as a false pass or fail. The largest change
the screen makes is up to seven ladder steps, from the applied code to code 0 at the start and from
code 7 back to the applied code at the end. SETTLE_CYCLES is therefore chosen by this rule:
SETTLE_CYCLES × clock period must be at least the time VREF takes to come within a quarter of a
ladder step of its new tap after a change from code 0 to code 7, at the slowest corner, as measured
by the reference bench. The figure is rounded up to whole clocks. The first access follows the wait
by another 2.5 clocks, which is margin and is not counted.

The reference bench (``model/characterise.py --settle``, the ladder and bias with the 16 pairs'
gates on VREF) puts that time at 1410 ns at ss, the slowest corner, and 815 to 1168 ns at the
others (run ref_reference). The default of 100 clocks is 2 us at 50 MHz, and the row
reference_settle_code holds the slowest corner to it. A slower test clock only lengthens the wait.
For a single time constant tau, a seven-step change comes within a quarter step after
tau × ln(28), about 3.3 tau, which agrees with the model's tau_ref of 317 ns at tt (run mod_model1)
and the 1070 ns that the reference bench measures there.

Testbench
---------

``tb/hinread_screen_tb.sv`` runs one sequencer and one real-number model (``hinread_model``) per
case, all in a single Icarus run at 50 MHz with SETTLE_CYCLES = 100. Each model reads its own
parameter file in ``tests/cases/``. These are the round typical figures typed for the logic
benches, with ``column`` lines that weaken one column.

.. list-table::
   :header-rows: 1

   * - Case
     - Parameter file
     - Column and figure
     - Applied code
     - Expected mask of the column (code 7 to 0)
   * - healthy
     - screen_healthy.params
     - none changed
     - 3
     - 11111111 for every column
   * - low_codes
     - screen_low_codes.params
     - 3, leak_slope 2.4e8
     - 5
     - 11111000
   * - high_codes
     - screen_high_codes.params
     - 14, read_slope 3.7e8
     - 2
     - 00011111
   * - never
     - screen_never.params
     - 9, leak_slope 2.4e8 and read_slope 2.3e8
     - 6
     - 00000000
   * - reset_start
     - screen_reset_start.params
     - none changed
     - 4
     - 11111111 for every column

The expected mask of every column comes from the model's settled decision, ``model.decide``: a
column passes at code k when a stored 1 reads 1 and a stored 0 reads 0. Each case checks:

- the shape of its parameter file (the weakened column fails where the case says, every other
  column passes at all codes), so a case cannot pass with a file that misses its purpose,
- the reset values of busy, done, m_en, m_we and of lo, hi, none and gap for every col, and m_ref
  following ``code`` after reset,
- busy high from the edge that samples start, done low while busy, done rising as busy falls, and both
  steady for 10 clocks after,
- m_ref taking codes 0 to 7 in order and then the applied code, with m_ref equal to the applied
  code when done rises,
- 64 accesses per code and none at the applied code, in checkerboard order (write, read, write
  inverse, read, addresses 0 to 15), and no access while busy is low,
- at least SETTLE_CYCLES clocks between every change of m_ref and the next access captured by the
  macro,
- lo, hi, none and gap of all 16 columns against the expected masks after done.

In reset_start, start is high through reset and drops as rst_n is released. No screen may begin in
the next 2 × SETTLE_CYCLES + 50 clocks, and the outputs must keep their reset values. A screen is
then started by a pulse and checked like the others, which shows that the case's sequencer works.

Every mismatch is counted and printed with its time. The bench prints one line per case with what
was checked and its count, then ``failures = N`` summed over the cases. A case that fails stays in
the bench and is reported, not replaced.

A settle wait that is too short shows up as a mismatch. In one run of the testbench on a scratch
copy with SETTLE_CYCLES = 10 (not kept), the low_codes column reported lo 4 in place of 3, because
VREF was still falling from tap 2 toward tap 3 at the reads.

Reset test
----------

``tb/hinread_screen_reset_tb.sv`` holds rst_n low from time zero with every input driven (start
low, then high for four clocks, code 5, m_q toggling). It reads all 35 output bits for each of the
16 values of col, once before any clock edge and once after four clocks in reset, and prints
``unknown_outputs = N``, the number of output bits that were X or Z at either time. Before it
starts, the counter is checked on an all-X and all-Z word and on a single X walked through every bit
position, so a bit the counter does not read stops the test.

Running
-------

``tools/run_sequencer.py`` compiles and runs both benches (``iverilog -g2012``, ``vvp``) and prints
``failures`` and ``unknown_outputs``. It exits non-zero if a compile or a simulation fails, or if a
figure line is missing. It is the command of the sequencer bench, which feeds the rows
sequencer_bench and sequencer_reset:
``signoff sim signoff/hinread.toml sequencer --corner tt -j 1 --samples 0``. Both benches together
take about 8 s of one core. Run seq_A1 gave failures = 0 and unknown_outputs = 0.

The planted fault screen_stops_at_six ends the code loop after code 6. On the patched copy of the
clean-clone sign-off of commit 80f55ea the bench printed failures = 91 (every case misses the code-7 step and every column that passes at code 7
reports hi 6). The patch screen_busy_not_reset leaves busy out of the reset branch, and
``tests/test_sequencer.py`` checks that the reset test then counts it (unknown_outputs = 1).
