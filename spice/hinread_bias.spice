* hinread tail bias: resistor-referenced VBN and cascode gate VBC
.subckt hinread_bias SLEEP VBN VBC VDD VSS

* VBN branch, about 4 uA at tt into one unit of the tail source, which has eight
Xswitch_n top_n SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xres_n top_n VBN VSS sky130_fd_pr__res_high_po_0p35 l=230
Xdiode_n VBN VBN foot_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the sense amplifier's foot switch at one eighth of its width, always on, so the tail
* mirrors the diode's current with nearly the same source drop (8.6 mV here against 6.5 mV
* in the tail at tt, tools/tail_op.py)
Xfoot_n foot_n VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBC branch, about 3 uA at tt into a long diode
Xswitch_c top_c SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xres_c top_c VBC VSS sky130_fd_pr__res_high_po_0p35 l=230
Xdiode_c VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pulled low in sleep
Xsleep_n VBN SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_c VBC SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling, six MOS capacitors on VBN, whose level near the threshold leaves each well short of
* its full 0.5 pF, and which every read loads with 16 tail sources' channel charge; two on VBC,
* which carries only the static cascode gates
Xcap_n1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_n2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_n3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_n4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_n5 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_n6 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_c1 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcap_c2 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends hinread_bias
