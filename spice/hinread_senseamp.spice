* hinread sense amplifier: NMOS pair with lvt mirror load, gated cascode tail, StrongARM latch
.subckt hinread_senseamp INP INN TAIL EQ LAT VBN VBC OUTP OUTN VDD VSS

* local inverters, logic size
Xtail_inv_n tail_b TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail_inv_p tail_b TAIL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq_inv_n eq_b EQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeq_inv_p eq_b EQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail source, 8x the bias diode for 40 uA, wide for a Vdsat near 0.1 V at ss
Xtail_source source VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode, short to keep the gate charge drawn from VBC at each read small
Xtail_cascode common cascode_gate source VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* About 1 uA stays on between reads, so the common source and the mirror sit near their operating
* points and do not drag a released RBL down through M1 when TAIL rises. Off in SLEEP with VBN.
Xkeep common VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The tail is gated at the cascode gate, so no third device sits in series with the pair.
* The pass PMOS is lvt because VBC is near 1.05 V at ss and sf, where a pfet_01v8 barely conducts.
Xgate_n cascode_gate TAIL VBC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgate_p cascode_gate tail_b VBC VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_off cascode_gate tail_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 5 um2 a device, sized on the measured offset sigma
XM1 diode INP common VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out INN common VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror, lvt for headroom at 1.62 V; 5 um2 a device, larger slows the settling after TAIL rises
XM3 diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 out diode VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The gate load of the mirror is copied onto out, so the latch kickback lands as common mode.
* Without it the kickback alone moved the trip point by about +90 mV.
Xbalance VDD out VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* equaliser, a few kohm so the fully steered pair leaves little imbalance
Xeq_n diode EQ out VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeq_p diode eq_b out VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* output inverters, both low at reset, sized for the output latch input
Xoutp_n OUTP low_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoutp_p OUTP low_p VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xoutn_n OUTN low_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoutn_p OUTN low_n VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends hinread_senseamp
