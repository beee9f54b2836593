* hinread retention switch: array supply header, clamp and bleed
.subckt hinread_retention RET VDDA VDD VSS

* header, on while RET is low
* The dip on VDDA while a word is written comes mostly from the cells' own charge, and 16 um holds
* it to about 36 mV at ss. hvt because it is off in retention, where it then leaks tens of pA at
* most, far under the array's own current.
Xheader VDDA RET VDD VDD sky130_fd_pr__pfet_01v8_hvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* clamp, one diode drop below VDD
* 1/1 puts VDDA at 0.94 V or more at 1.62 V, where the hold margin with mismatch stays well over 100 mV
Xclamp VDD VDD VDDA VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, switched in by RET so that it draws nothing in SLEEP
* Twelve lvt devices of 16 um in series, gates at VSS, act as one 192 um device that is near strong
* inversion at every corner, so its current only grows from about 5 nA cold to 55 nA at ff and 85 C.
* That still swamps the simulator's gmin across the array when cold. The n-wells sit on VDDA to keep
* body bias from raising the thresholds.
Xbleed1 stack1 VSS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed2 stack2 VSS stack1 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed3 stack3 VSS stack2 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed4 stack4 VSS stack3 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed5 stack5 VSS stack4 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed6 stack6 VSS stack5 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed7 stack7 VSS stack6 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed8 stack8 VSS stack7 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed9 stack9 VSS stack8 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed10 stack10 VSS stack9 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed11 stack11 VSS stack10 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed12 foot VSS stack11 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbleed_switch foot RET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hinread_retention
