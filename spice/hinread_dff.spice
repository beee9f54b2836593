* Rising-edge master-slave flip-flop
.subckt hinread_dff D CLK Q VDD VSS
* local clock phases
XMCP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one small load on the clock tree
XMCN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one small load on the clock tree
XMCP2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMCN2 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the inverter

* master
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT1P D CK M VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMMP MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMMN MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the inverter
XMFP1 MF MB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMFN1 MF MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMT2N MF CK M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT2P MF CKB M VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate

* slave
XMT3N MB CK S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT3P MB CKB S VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMQP Q S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives about 20 fF of gate and wire
XMQN Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives about 20 fF of gate and wire
XMFP2 SF Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMFN2 SF Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMT4N SF CKB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT4P SF CK S VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
.ends
