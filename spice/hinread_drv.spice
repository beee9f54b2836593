* Inverting line driver. It drives each spine of 16 columns: on LAT (about 165 fF) its edges
* took 200 ps at tt and 280 ps at ss with the earlier 8 um pfet_01v8 (10 to 90 %, timing bench, runs
* fifth_timing2); the hvt device was not timed alone.
.subckt hinread_drv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ hvt, 1.5x the 8 um pfet_01v8 it replaces for the same drive
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 100 ps fall into 60 fF at tt
.ends
