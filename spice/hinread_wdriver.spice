* hinread write driver
.subckt hinread_wdriver D WDE WBL WBLB VDD VSS

* data inverter, minimum since D settles before WDE rises
Xdbp DB D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdbn DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL = NAND(WDE, DB), low for D = 0
* Pull-ups only hold the idle bitline high. The 2 um stack takes WBL (about 25 fF)
* below 10 percent in 0.15 ns from WDE at fs, before the wordline rises.
Xblp1 WBL WDE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblp2 WBL DB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbln1 WBL WDE NBL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbln2 NBL DB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WBLB = NAND(WDE, D), low for D = 1, sized as WBL
Xblbp1 WBLB WDE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblbp2 WBLB D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblbn1 WBLB WDE NBLB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xblbn2 NBLB D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hinread_wdriver
