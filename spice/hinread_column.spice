* hinread column: 16 bit cells, read bitline precharge and sense amplifier
.subckt hinread_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_B TAIL EQ LAT VREF VBN VBC OUTP OUTN VDDA VDD VSS

* cells
xcell0 RWL0 WWL0 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell1 RWL1 WWL1 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell2 RWL2 WWL2 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell3 RWL3 WWL3 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell4 RWL4 WWL4 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell5 RWL5 WWL5 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell6 RWL6 WWL6 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell7 RWL7 WWL7 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell8 RWL8 WWL8 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell9 RWL9 WWL9 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell10 RWL10 WWL10 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell11 RWL11 WWL11 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell12 RWL12 WWL12 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell13 RWL13 WWL13 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell14 RWL14 WWL14 RBL WBL WBLB VDDA VSS hinread_bitcell
xcell15 RWL15 WWL15 RBL WBL WBLB VDDA VSS hinread_bitcell

* read bitline precharge
* Restores RBL to within 10 mV in 0.6 ns at ss, and holds it while the tails turn on.
* Narrower devices let the pair's gate pull RBL down before PRE_B rises.
Xpre RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense amplifier
xsa RBL VREF TAIL EQ LAT VBN VBC OUTP OUTN VDD VSS hinread_senseamp

.ends hinread_column
