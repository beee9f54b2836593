* hinread output latch and Q driver
.subckt hinread_qlatch S R Q VDD VSS

* set side, QN = NOR(S, QI)
* wider S device because a set reaches Q through two stages
Xsp1 SP1 S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsp2 QN QI SP1 VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsn1 QN S VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsn2 QN QI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset side, QI = NOR(R, QN), logic sizes
Xrp1 RP1 R VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrp2 QI QN RP1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrn1 QI R VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrn2 QI QN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q driver, NOR(QN, R), so a reset reaches Q in one stage
* 6 um hvt PMOS stack drives 20 fF and the pin to 90 percent in about 0.3 ns at ss
Xqp1 QP1 R VDD VDD sky130_fd_pr__pfet_01v8_hvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xqp2 Q QN QP1 VDD sky130_fd_pr__pfet_01v8_hvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xqn1 Q R VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqn2 Q QN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hinread_qlatch
