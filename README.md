# hinread

hinread is a 16-word by 16-bit 8T SRAM macro on SKY130 (sky130A, 1.8 V devices) for the always-on
data buffer of a wearable ECG patch. A read never disturbs the stored bit, because each cell has its
own two-transistor read port onto a single-ended read bitline (RBL). Every column senses its RBL
against one reference voltage VREF, taken from a res_high_po ladder hung from VDD, with an NMOS pair
loaded by a low-threshold PMOS current mirror, a cascoded tail that is on only during the sense
window, and a StrongARM latch. The ladder code is a pin, so the same path that reads data also
screens read margin on every column in production test.

```
 CLK EN WE A[3:0] D[15:0] SLEEP RET             REF[2:0]
   |   |  |    |     |      |    |                 |
 +-v---v--v----v-----v------v----v--+     +--------v------------------+
 | control: input registers, clock  |     | ladder (45 x 4 kohm) and  |
 | gate, one-shot, delay chains     |---->| 8:1 mux -> VREF (decap)   |
 | PRE_B TAIL EQ LAT RDP WRP WDE    |     | bias -> VBN, VBC          |
 | SLEEP_IDLE RET_IDLE              |     +--------------+------------+
 +--+--------------+-------------+--+                    | VREF VBN VBC
    | A, RDP, WRP  |             | RET_IDLE              |
    |              |     +-------v--------------------+  |
    |              |     | retention: header, clamp,  |  |
    |              |     | bleed; VDD -> VDDA         |  |
    |              |     +-------+--------------------+  |
    |              | PRE_B TAIL  | VDDA                  |
    |              | EQ LAT WDE D|                       |
 +--v----------+ +-v-------------v-----------------------v--------+
 | row decoder | | 16 x column: 16 bitcells on RBL, WBL, WBLB,    |
 | 2 x 2:4 pre,|=| RBL precharge, sense amplifier (pair + latch), |
 | NAND3, INV  | | write driver, output latch and Q driver        |
 | RWL/WWL x16 | +-------------------------+-----------------------+
 +-------------+                           Q[15:0]
```

## Results

Figures from single-bench runs of `signoff sim CONFIG BENCH --corner C --out build/runs/RUN`, run
name in brackets (runs of 2026-12-26 on the design with the hvt devices and the retention mode, not
committed, unless the row says otherwise; the macro bench's runs are of the bench that also carries the
supply steps and VREF's worst pattern). "Extracted" means the macro or column with the drawn
column's capacitance-only extracted netlist, which replaces its estimated wire loads; the rest of
the macro stays on its schematic with estimated wire loads. `signoff/pending` lists every row not
met and every part not built. The timing of a read, edge by edge, is in `doc/timing.rst`. Rows
that were not run again by single benches on this design are run by CI, and the closing figures
of the last clean-clone CI are given below the table.

| Row | Limit | View | tt | Worst corner | Met |
|---|---|---|---|---|---|
| function_typical, function (read errors) | 0 bits | extracted | 0 (cm_final_macro_tt) | 0 at every corner without mismatch (m15_macro_C); with mismatch the drawn column misreads a stored 1 at fs and ff (signoff/pending, sense_fs_mismatch) | yes without mismatch; no with mismatch at fs and ff |
| read_access | at most 6 ns | extracted | 2.99 ns (cm_final_macro_tt) | 4.96 ns at ss (m15_macro_ss); timing bench 4.88 ns at ss against 4.70 ns before the hvt devices (hvt4_timing_ss, base_timing_ss) | yes |
| sense_margin (RBL - VREF at LAT, both states) | at least 80 mV | extracted | 146.3 mV (cm_final_macro_tt) | 122.7 mV at ss (m15_macro_ss) | yes |
| write_time | at most 1.5 ns | extracted | 0.228 ns (cm_final_macro_tt) | 0.371 ns at ss (m15_macro_ss) | yes |
| column_sense_margin (column alone) | at least 80 mV | extracted | 133.3 mV (clean-clone CI of commit bda4ea0) | 124.9 mV at sf (same) | yes |
| offset_sigma | at most 6 mV, tt | schematic | 5.65 mV, 40 samples (r8_offset) | - | yes |
| hold_snm | at least 300 mV | schematic | 641 mV, least of 30 samples (r9_snm) | 490 mV at sf (r9_snm) | yes |
| power | at most 250 uW, tt | extracted | 223.9 uW (ops_power_tt) | - | yes |
| vref_droop (project's row), with four back-to-back all-zeros reads | at most 10 mV | extracted | 7.80 mV (cm_final_macro_tt) | 9.36 mV at ff, within its 11 mV quarter step; 8.55 mV at sf (m15_macro_C) | yes |
| equaliser_residual (project's row) | at most 30 mV | extracted | 9.0 mV (cm_final_macro_tt) | 23.9 mV at sf (m15_macro_sf) | yes |
| supply_step_function, supply_step_margin (project's rows), the supply-step reads of the macro bench | 0 bits, at least 80 mV | extracted | 0 bits, 104.2 mV (cm_final_macro_tt) | 0 bits at every corner; the least margin is at tt, then 150.6 mV at sf (m15_macro_C); the separate supply-step bench gave 93.7 mV at tt on other stored data (cm_b_old_tt) | yes |
| column mismatch rows (project's rows, 20 samples at ss and sf) | 0 bits, at least 80 mV | extracted | - | 0 bits, least 104.9 mV at ss sample 14 (clean-clone CI of commit bda4ea0) | yes |
| standby_leakage (stretch), standby_typical (project's row) | at most 1 uA, ff and tt, SLEEP, CLK at 20 MHz | extracted | 0.0010 uA (ops_leak_tt) | 0.035 uA at ff (ops_leak_ff); 18.3 uA before, split by block in doc/standby.rst | yes |
| retention_function (project's row), with the start check | 0 bits | extracted | 0 (ops8_ret_tt) | 0 at every corner (ops8_ret_C) | yes |
| retention_current (project's row), retention_current_typical (stretch) | at most 0.3 uA at ff, target 20 nA at tt | extracted | 0.0196 uA (ops8_ret_tt), below the 21.55 nA that the retention block alone draws from VDD at the same VDDA (r37_retention_level) | 0.078 uA at ff; 0.0024 uA at ss against the block's own 5.12 nA, 0.062 uA at fs (ops8_ret_C, r37_retention_level) | met as printed, but the figure reads below the block's own draw and cannot be trusted (signoff/pending, retention_current_trust) |
| wake_ns (project's row) | at most 2000 ns | extracted | 470 ns, the first read (ops8_ret_tt) | 470 ns at every corner (ops8_ret_C) | yes |
| retention_entry_write (project's row) | WDE falls after WWL | extracted | 0.50 ns (ops8_ret_tt) | least 0.40 ns at ff (ops8_ret_ff) | yes |
| retention_level, retention_level_gmin, retention_settle (project's rows) | at least 850 mV, at most 5 mV, at most 100 us | schematic, 256 cells | 1116 mV, 1.2 mV, 13.9 us (ret2_retention_level_tt) | 947 mV, 3.2 mV, 39.3 us at ss (ret2_retention_level_ss) | yes |
| retention_snm (project's row) | at least 100 mV | schematic | 431 mV, least of 30 samples (ret2_snm) | 270 mV at sf; mean less 4.6 sigma 228 mV (ret2_snm) | yes |
| offset_sigma_stretch (stretch) | at most 4 mV, tt | schematic | 5.65 mV (r8_offset) | - | no, pending |
| column_area (stretch) | reported | drawn | 565.75 um2, 4.60 um by 122.99 um (h1_lay_check) | - | reported |
| model_agreement (model read access against transistors) | at most 15 % | model, extracted | 1.39 %: model 2.882 ns, transistors 2.922 ns (clean-clone CI of commit bda4ea0) | - | yes |
| model_wake (project's row) | at most 10 mV | model, schematic ladder | 2.03 mV at code 0 (clean-clone CI of commit bda4ea0) | - | yes |
| window_match (screen on the model against the code sweep on transistors) | at most 1 code | model, extracted | plain column 0 (both 0 to 7), stressed column 1 (model 3 to 7, transistors 4 to 7) (clean-clone CI of commit bda4ea0) | - | yes |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | logic on the model | 0, 0 (seq_A1, 2026-12-25) | - | yes |
| sequencer_setup_slack, sequencer_hold_slack, sequencer_route | at least 0 ns, 0 violations | routed, slow and fast, 5 % derate | 3.240 ns, 0.129 ns, 0 (flow_B2, 2026-12-25) | - | yes |
| reference_settle_code, reference_settle_sleep (project's rows) | at most 2000 ns | schematic | 1104 ns, 1131 ns (clean-clone CI of commit bda4ea0) | 1262 ns, 1314 ns at ss (clean-clone CI of commit bda4ea0) | yes |

Rows that name the clean-clone CI of commit bda4ea0 come from the run of `.ci/run` on a fresh
clone of that commit with an empty HOME, which ran every bench at every corner of its rows.

The datasheet, `doc/datasheet.rst`, is built by `make datasheet` with its plots, and names the run
behind every figure. The real-number model and its characterisation are described in
`doc/model.rst`, the read-margin screen in `doc/sequencer.rst` and its OpenROAD flow in
`doc/sequencer_flow.rst`.

The column is drawn by `layout/column.py` (`make layout`, doc/layout.rst), passes Magic's and the
kit's KLayout DRC and netgen's LVS under `signoff run signoff/hinread_column.toml`, and each RBL is
shielded inside its own column. Each block's shortest bench was also run at the crossings of supply,
temperature and passives (`make crossings`, doc/crossings.rst).

## How a read works

CLK rises and the input registers capture A, WE, EN and D. For a read, TAIL turns on the 16 sense
amplifiers while PRE_B still holds every RBL at VDD, then PRE_B rises and the addressed RWL rises.
A stored 0 discharges its RBL through the cell's read port, a stored 1 leaves it near VDD. EQ,
which has shorted the pair's two outputs since the last read, falls about 0.5 ns before LAT, so the
pair integrates RBL - VREF onto its output. LAT fires the StrongARM latch and the set-reset output
latch passes the decision to Q, where it stays until the next read. A write lowers WBL or WBLB
through the write drivers (WDE) before the addressed WWL rises, and WWL falls before WDE does.

Six details matter to a user of the macro:

- TAIL switches a foot device under each tail source; the tail's source and cascode gates stay on
  the bias lines VBN and VBC, so a read does not charge and dump 16 gates from either line.
- About 1 uA of tail current stays on in every sense amplifier between reads (1.05 uA at tt from
  `tools/tail_op.py`, 16 uA in all), so that the pair's common source and mirror do not pull a
  released RBL down when TAIL rises. SLEEP turns it off with the rest of the bias.
- SLEEP and RET are not registered. Either one blocks the next access at once, and gates the clock,
  the reference, the bias and (RET alone) the array's header once the running access has finished.
  In SLEEP the macro draws 0.035 uA at ff, 1.98 V and 85 C with CLK running (doc/standby.rst). RET
  also lowers the array's supply VDDA to one diode drop below VDD (doc/retention.rst). Hold EN low
  while setting either, and wait 2 us after the later of the two falls before the next access.
- VREF is decoupled to a plate that follows VDD while PRE_B is low and floats on a capacitor to VSS
  while sensing. VREF therefore tracks a supply step that arrives before a read, as the precharged
  RBL does. A step inside the sense window moves both VREF and a floating RBL through their
  capacitance to the supply, by different amounts, so the macro bench ends with reads through such
  steps swept across the window and holds the margin through them (rows supply_step_function and
  supply_step_margin).
- REF is not registered either. After a change of REF, or a fall of SLEEP or RET, wait 2 us before
  the next access. VREF settles on its 10 pF reference capacitor, slowest at code 7, whose tap has the
  highest source resistance: it comes within a quarter step of its tap 1.41 us after REF steps from
  code 0 to 7 and 1.44 us after SLEEP falls at ss (reference bench, run ref_reference).
- After power-up, hold EN low and wait 2 us after VDD reaches its range before the first access.
  VBN and VREF charge from 0 V after VDD rises, and until VBN has settled the tails carry too little
  current for the sense amplifiers to read right.

![One read at tt](doc/read_tt.png)

The plot is the first checkerboard read of word 0 at tt on the extracted column (macro bench, run
fifth_macro_tt), drawn by `tools/plot_read.py` from the run's waveforms.

## On a fresh machine

The project needs the sign-off command `signoff`, ngspice 45 and the sky130A PDK under
`$PDK_ROOT`, as installed on this team's machines. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Run the checkerboard test of the whole macro at tt:

    make checkerboard

Run the tests (the pytest suite, then `signoff run` on both configurations in `signoff/` side by
side, then the CPU table of every run and the pending list):

    make test

Both commands make their own set-up first: the Python environment in `build/venv` from
`requirements.txt`, and the column's layout. `.ci/run` checks the tools and calls `make test`, and
prints the CPU minutes that it used.

## Files

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; `hinread.spice` is the top level, typed out by `tools/gen_top.py` |
| bench/ | ngspice decks (the whole-macro decks are typed out by `tools/gen_benches.py`, the column bench by `tools/gen_column_bench.py`) and the model and window command benches |
| tools/ | gm/ID, mismatch and delay tables (`gmid_tables.py`), the offset budget (`offset_budget.py`), the macro, retention and noise-margin measurements (`measure.py`, `snm.py`, `snm_tail.py`), the tail operating point at each corner (`tail_op.py`), the read plot (`plot_read.py`), the standby bench's start check (`standby_start.py`), the CPU table of every sign-off run (`cpu_table.py`) |
| tables/ | tables written by `tools/gmid_tables.py` (`make tables`) |
| layout/ | the gdstk script of the drawn column, its picture and the abutted-column extraction |
| crossings/ | configurations for the passives crossings, outside CI |
| signoff/ | the two sign-off configurations (macro and drawn column), the locked limits and the pending list |
| doc/ | sizing note, read timing, layout, column bench, crossings, standby current, retention, CPU by bench, design review, design failures, plots |
| model/ | the real-number SystemVerilog model, its characterisation script and its Icarus testbenches |
| rtl/ | the read-margin screen (test-mode sequencer) |
| tb/ | the screen's self-checking testbench on the model and its reset test |
| flow/ | the screen through the kit's OpenROAD flow (`make flow`) |
| datasheet/ | the configuration of benches with no row and of the datasheet's variants, outside CI |
| tests/ | pytest suite; `cases/` holds inputs written for it, `faults/` the planted faults |
