* Inverter sized to drive one line driver
.subckt hinread_predrv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out of about 4 into the line driver, hvt 1.5x wide
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out of about 4 into the line driver
.ends
