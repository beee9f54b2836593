* Three-input NAND, C nearest the output
.subckt hinread_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMNC Y C X1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 3x for the three-high stack
XMNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 3x for the three-high stack
XMNA X2 A VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 3x for the three-high stack
.ends
