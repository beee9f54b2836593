* Minimum inverter
.subckt hinread_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for near-equal edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends
