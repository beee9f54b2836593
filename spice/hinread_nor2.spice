* Two-input NOR
.subckt hinread_nor2 A B Y VDD VSS
XMPA X A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x for the two-high stack
XMPB Y B X VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x for the two-high stack
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends
