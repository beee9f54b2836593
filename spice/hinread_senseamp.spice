* hinread sense amplifier: NMOS pair, lvt mirror load, foot-switched cascode tail, StrongARM latch
.subckt hinread_senseamp INP INN TAIL EQ LAT VBN VBC OUTP OUTN VDD VSS

* local inverter for the equaliser's PMOS, twice logic size for the 8 um lvt gate; its PMOS is off
* between reads, so it is hvt
Xeq_inv_n eq_b EQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq_inv_p eq_b EQ VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Tail: source and cascode keep their gates on VBN and VBC at all times, and a foot switch under
* the source gates the current. Switching the cascode gate instead dumped 16 gate charges from VBC
* at every read, more than the bias branch restores at 20 MHz, and the tail starved at ss.
* tail source, eight copies of the bias diode's 1 um by 0.5 um unit, about 34 uA at tt and 28 to
* 41 uA over the corners (tools/tail_op.py). Equal widths keep the ratio: a 4 um device over a
* 0.5 um diode gave 25 to 46 uA over the five processes at 1.8 V.
* Gate area is kept at 4 um2 because the foot switch moves the source at every read, and the
* channel charge that this takes from VBN, 16 times over, dipped VBN by 85 mV at ss with 8 um by
* 1 um.
Xtail_source1 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source2 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source3 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source4 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source5 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source6 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source7 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_source8 source VBN foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode, minimum length for a small Vdsat at the tail current; its gate stays on VBC
Xtail_cascode common VBC source VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* foot switch, 5 to 8 mV at the tail current (tools/tail_op.py); the bias diode has a foot of one
* eighth the width
Xfoot foot TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* About 1 uA stays on between reads, so the common source and the mirror sit near their operating
* points and do not drag a released RBL down through M1 when TAIL rises. Off in SLEEP with VBN.
Xkeep common VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, 5 um2 a device, sized on the measured offset sigma
XM1 diode INP common VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out INN common VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror, lvt for headroom at 1.62 V; 5 um2 a device, larger slows the settling after TAIL rises
XM3 diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 out diode VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The gate load of the mirror is copied onto out, so the latch kickback lands as common mode.
* Without it the kickback alone moved the trip point by about +90 mV.
Xbalance VDD out VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Equaliser. The outputs sit near 1 V, where a pfet_01v8 at sf and -20 C is barely on and the
* NMOS has about 0.6 V of drive, so the PMOS side is lvt. It must carry half the tail current
* while the precharged RBL steers the pair fully, leaving under 30 mV at every corner.
Xeq_n diode EQ out VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xeq_p1 diode eq_b out VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xeq_p2 diode eq_b out VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch clock, logic size
Xlat_clock latch_tail LAT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch inputs, 2 um by 1 um for matching; out above diode discharges fall_p first
Xlat_in_p fall_p out latch_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlat_in_n fall_n diode latch_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, L of 0.3 um to halve the mismatch of minimum devices
Xcross_np low_p low_n fall_p VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_nn low_n low_p fall_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pp low_p low_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pn low_n low_p VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VDD while LAT is low, logic size
Xreset_lp low_p LAT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_ln low_n LAT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_fp fall_p LAT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_fn fall_n LAT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverters, both low at reset, sized for the output latch input; hvt PMOS, off between reads.
* A 2.52 um PMOS gave no faster Q at ss, because it loads the latch's own nodes as much as it helps.
Xoutp_n OUTP low_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoutp_p OUTP low_p VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xoutn_n OUTN low_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoutn_p OUTN low_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends hinread_senseamp
