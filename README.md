# hinread

hinread is a 16-word by 16-bit 8T SRAM macro on SKY130 (sky130A, 1.8 V devices) for the always-on
data buffer of a wearable ECG patch. A read never disturbs the stored bit, because each cell has its
own two-transistor read port onto a single-ended read bitline (RBL). Every column senses its RBL
against one reference voltage VREF, taken from a res_high_po ladder hung from VDD, with an NMOS pair
loaded by a low-threshold PMOS current mirror, a cascoded tail that is on only during the sense
window, and a StrongARM latch. The ladder code is a pin, so the same path that reads data also
screens read margin on every column in production test.

```
 CLK EN WE A[3:0] D[15:0]                      REF[2:0]   SLEEP
   |   |  |    |     |                             |         |
 +-v---v--v----v-----v--------+        +-----------v---------v-----+
 | control: input registers,  |        | ladder (45 x 4 kohm) and  |
 | one-shot, delay chains     |        | 8:1 mux -> VREF (decap)   |
 | PRE_B TAIL EQ LAT RDP WRP  |        | bias -> VBN, VBC          |
 | WDE                        |        |                           |
 +--+--------------+----------+        +-------------+-------------+
    | A, RDP, WRP  | PRE_B TAIL EQ LAT WDE, D        | VREF VBN VBC
 +--v----------+ +-v-------------------------------- v-------------+
 | row decoder | | 16 x column: 16 bitcells on RBL, WBL, WBLB,    |
 | 2 x 2:4 pre,|=| RBL precharge, sense amplifier (pair + latch), |
 | NAND3, INV  | | write driver, output latch and Q driver        |
 | RWL/WWL x16 | +-------------------------+-----------------------+
 +-------------+                           Q[15:0]
```

## Results

RESULTS_TABLE

## On a fresh machine

The project needs the sign-off command `signoff`, ngspice 45 and the sky130A PDK under
`$PDK_ROOT`, as installed on this team's machines. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Run the checkerboard test of the whole macro at tt:

    make checkerboard

Run the tests (the pytest suite, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

`.ci/run` installs the Python packages in `requirements.txt` into `build/venv` and calls `make test`.

## Files

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; `hinread.spice` is the top level, typed out by `tools/gen_top.py` |
| bench/ | ngspice decks; the whole-macro decks are typed out by `tools/gen_benches.py` |
| tools/ | gm/ID, mismatch and delay tables (`gmid_tables.py`), the offset budget (`offset_budget.py`), the macro and noise-margin measurements (`measure.py`, `snm.py`) |
| tables/ | tables written by `tools/gmid_tables.py` (`make tables`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | sizing note, design review, design failures |
| tests/ | pytest suite; `cases/` holds inputs written for it |
