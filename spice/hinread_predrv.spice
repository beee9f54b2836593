* Inverter sized to drive one line driver
.subckt hinread_predrv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets only the lines' falling edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=4.58 ps=4.58  $ fan-out of about 4 into the line driver's 15.5 um of gate
.ends
