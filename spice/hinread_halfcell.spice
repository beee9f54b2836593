* hinread half cell: storage inverter and write access device
.subckt hinread_halfcell IN OUT BL WL VDDA VSS

* minimum pull-up, so the access device wins a write at fs and 85 C; hvt because one of the two
* is off whenever the cell holds data, and at 0.15 um a pfet_01v8 leaks about 57 nA/um at ff and 85 C
Xpu OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold margin near 600 mV at 1.62 V with mismatch
Xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* write in about 0.15 ns from the wordline at fs and 85 C
Xaccess OUT WL BL VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends hinread_halfcell
