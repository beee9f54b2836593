* hinread retention switch: array supply header, clamp and bleed
.subckt hinread_retention RET VDDA VDD VSS

* header, on while RET is low
* The dip on VDDA while a word is written comes mostly from the cells' own charge, and 16 um holds
* it to about 40 mV at ss (51 mV at 8 um). hvt because it is off in retention, where it then leaks
* tens of pA at most, far under the array's own current.
Xheader VDDA RET VDD VDD sky130_fd_pr__pfet_01v8_hvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* clamp, one diode drop below VDD
* 1/1 puts VDDA at 0.93 V or more at 1.62 V, where the hold margin with mismatch stays well over 100 mV
Xclamp VDD VDD VDDA VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, switched in by RET so that it draws nothing in SLEEP
* 8 um long for about 4.5 nA at the cold corners, enough to swamp the simulator's gmin across the
* array. It is subthreshold there and well on when hot, so it draws about 0.3 uA at ff and 85 C.
* Its n-well sits on VDDA to keep body bias from raising its threshold.
Xbleed foot VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed_switch foot RET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hinread_retention
