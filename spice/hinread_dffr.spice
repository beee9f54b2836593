* Rising-edge flip-flop with active-high asynchronous reset
.subckt hinread_dffr D CLK R Q VDD VSS
* local clock phases and reset
XMCP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one small load on the clock tree
XMCN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one small load on the clock tree
XMCP2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMCN2 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the inverter
XMRP RB R VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMRN RB R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the inverter

* master, MB = not (M and RB)
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT1P D CK M VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMMPA MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMMPR MB RB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
XMMNA MB M MX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the two-high stack
XMMNR MX RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the two-high stack
XMFP1 MF MB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMFN1 MF MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMT2N MF CK M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT2P MF CKB M VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate

* slave, Q = not (S or R)
XMT3N MB CK S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT3P MB CKB S VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMQPS QX S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 2x for the two-high stack, hvt 1.5x wide
XMQPR Q R QX VDD sky130_fd_pr__pfet_01v8_hvt W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 2x for the two-high stack, hvt 1.5x wide
XMQNS Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
XMQNR Q R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
XMFP2 SF Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMFN2 SF Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback inverter, minimum
XMT4N SF CKB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
XMT4P SF CK S VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gate
.ends
