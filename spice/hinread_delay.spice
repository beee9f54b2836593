* Delay stage of two long-channel inverters
.subckt hinread_delay A Y VDD VSS
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel sets the stage delay
XMN1 X A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the stage delay
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel sets the stage delay
XMN2 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the stage delay
.ends
