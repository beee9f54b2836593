Sequencer flow
==============

The test-mode sequencer (module ``hinread_screen`` in ``rtl/hinread_screen.sv``) is placed and
routed on sky130hd by the stock OpenROAD-flow-scripts (ORFS) of the kit, with the default
SETTLE_CYCLES of 100. ``flow/run.sh FOLDER`` runs ORFS from synthesis through routing, the final
reports and the kit's KLayout DRC deck, with every result, log and report under FOLDER. The folder
must lie outside the repository or under ``build/``, and nothing is written under the kit. OpenROAD
runs with two threads. The design configuration is ``flow/config.mk`` and the constraints are
``flow/constraint.sdc``.

``tools/flow_report.py FOLDER`` then reads the final reports and prints ``setup_slack_ns``,
``hold_slack_ns`` and ``violations``. The command bench ``sequencer_flow`` in the macro
configuration runs both in its own run folder, and ``make flow`` runs them into ``build/flow``.
The bench is run alone with::

    signoff sim signoff/hinread.toml sequencer_flow --corner tt -j 1 --samples 0 --out build/runs/flow_B2

Yosys reads the SystemVerilog through its built-in slang frontend (SYNTH_HDL_FRONTEND = slang), and
no conversion step is needed.

Constraints
-----------

The clock is ``clk`` at 20 ns, the fastest test clock we plan. Every port delay is given against
the mean clock arrival at the registers, through ``at_mean_arrival`` of the sign-off tool's SDC
helpers. Before the tree this is plain ``-clock clk``, and after it a ``-reference_pin`` on the
register nearest the mean, so the port budgets do not lose the tree's latency.

.. list-table:: Port constraints (ns, from the rising edge of clk)
   :header-rows: 1

   * - Ports
     - Max
     - Min
     - Why
   * - ``m_q`` (in)
     - 6.0
     - 0.0
     - The macro's read access is at most 6 ns after CLK rises. The data is sampled a whole period
       later, and the old word may change right at the edge.
   * - ``start``, ``code``, ``col`` (in)
     - 5.0
     - 0.0
     - From the system's registers, a quarter of the period
   * - ``m_en``, ``m_we``, ``m_a``, ``m_d``, ``m_ref`` (out)
     - 5.0
     - -5.0
     - Launched on the falling edge and captured by the macro on the next rising one. The macro is
       given 5 ns of setup and 5 ns of hold, half a period in all.
   * - ``busy``, ``done``, ``lo``, ``hi``, ``none``, ``gap`` (out)
     - 5.0
     - 0.0
     - To the system's registers. ``lo`` to ``gap`` follow ``col`` through logic alone, so that path
       has 10 ns.

``rst_n`` is asynchronous. Its release keeps a bound of 10 ns (``set_max_delay
-ignore_clock_latency``), and its hold and removal are not timed. Inputs are driven by
``sky130_fd_sc_hd__buf_2`` and outputs carry 20 fF. The clock uncertainty is 0.1 ns for setup and
0.05 ns for hold.

Corners and derate
------------------

The flow loads two Liberty corners in every session and repairs both (CORNERS = slow fast):

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

The SDC derates every cell and net by 5 % (``set_timing_derate -early 0.95 -late 1.05``). The
routed design's SDC must still carry it, or the parser stops. Synthesis maps to the typical
Liberty. Repair keeps 0.2 ns of setup and 0.1 ns of hold margin.

Timing repair after the tree is not the stock one (SKIP_CTS_REPAIR_TIMING = 1). ``flow/post_cts.tcl``
sets ``::clock_tree_built``, reads the SDC again so the port delays move to the mean arrival, and
then repairs timing and legalises. The SDC is passed to it as SEQUENCER_SDC, since SDC_FILE is no
longer set at that stage.

The floorplan is a square core at 30 % utilisation with a placement density of 0.5. The die is
191 um on a side.

Figures
-------

The parser takes the worst setup slack from ``report_worst_slack`` and the worst hold slack from
``report_checks -path_delay min`` of the final report, after routing and extraction, over both
corners. Both are checked against the final metrics and must agree within 6 ps. ``violations``
adds up the following, and any report or section that is missing or cannot be read makes the
parser exit with an error:

* the detailed router's DRC report, checked against its metric,
* antenna nets at the last check after routing,
* markers of the kit's KLayout DRC deck on the final GDS,
* the max slew, capacitance and fanout violation counts of the final report.

Run flow_B2 gave these, with the flow's own part taking 166 s:

.. list-table:: Run flow_B2
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - setup_slack_ns
     - 3.240
     - slow, ``m_ref[0]`` register to its output port
   * - hold_slack_ns
     - 0.129
     - fast, ``code[0]`` to ``saved_code[0]``
   * - violations
     - 0
     - none of the four sources
   * - rst_n release
     - 7.47 ns slack
     - slow, to a ``pass`` register

The text reports and the metrics of the run agree on every figure. After synthesis there are 193
flip-flops rather than the 224 of the RTL, because synthesis merges registers that always hold the
same value. The even bits of ``cmd_d`` and ``m_d`` are such a set, and so are their odd bits.

Caveats
-------

* The final report extracts parasitics once with the platform's OpenRCX rules and uses that SPEF at
  both corners. It does not pair the slow corner with maximum RC and the fast one with minimum RC.
  The figures are the flow's own, and the sign-off timer was not run on this layout.
* ORFS takes the first number after ``-period`` in the SDC as picoseconds for ABC. Our SDC is in
  ns, so ``flow/config.mk`` sets ABC_CLOCK_PERIOD_IN_PS to 20000.
* The first trial at 35 % utilisation and a density of 0.55 also routed clean, but the detailed
  router spent about four minutes on a single violation. The looser floorplan above brought the
  whole flow to about three minutes.
* The 6 ns read access and the 5 ns setup and hold given to the macro are budgets. The flow reads
  no timing view of the macro.
