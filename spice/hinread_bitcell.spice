* hinread 8T bit cell
.subckt hinread_bitcell RWL WWL RBL WBL WBLB VDDA VSS

* write core
xleft QB Q WBL WWL VDDA VSS hinread_halfcell
xright Q QB WBLB WWL VDDA VSS hinread_halfcell

* read port, a stored 0 (QB high) discharges RBL
* Minimum devices already pull RBL 1.5 V down in 1 ns at ss, and 15 idle cells
* leak about 7 mV from a stored 1 over 3 ns at ff and 85 C.
Xrdrive RN QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xraccess RBL RWL RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hinread_bitcell
