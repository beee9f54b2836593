* Ideal stand-ins for the offset testbench's blocks, with a known input offset and latch offset.
* The pair's outputs integrate nothing: they sit at 1.2 V plus or minus the gain times the input
* difference less VOS, and the latch decides on their difference less LATCH_OFFSET while LAT is high.
.param vos=0.012 latch_offset=0.030 pair_gain=3

.subckt hinread_bias SLEEP VBN VBC VDD VSS
rbn VDD VBN 100k
rbn_low VBN VSS 50k
rbc VDD VBC 100k
rbc_low VBC VSS 100k
.ends hinread_bias

.subckt hinread_senseamp INP INN TAIL EQ LAT VBN VBC OUTP OUTN VDD VSS
bout out_source VSS V = 1.2 + pair_gain * (v(INP) - v(INN) - vos)
bdiode diode_source VSS V = 1.2 - pair_gain * (v(INP) - v(INN) - vos)
rout out_source out 1meg
rdiode diode_source diode 1meg
boutp OUTP VSS V = v(LAT) > 0.9 ? (v(out) - v(diode) > latch_offset ? 1.8 : 0) : 0
boutn OUTN VSS V = v(LAT) > 0.9 ? (v(out) - v(diode) > latch_offset ? 0 : 1.8) : 0
.ends hinread_senseamp
