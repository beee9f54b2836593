* hinread reference ladder: 45 x 4 kohm from VDD, taps 1 to 8 onto VREF
.subckt hinread_ladder REF0 REF1 REF2 SLEEP PRE_B VREF VDD VSS

* string, 4 kohm a unit for 10 uA at 1.8 V; taps 1 to 8 counted from VDD
Xunit1 VDD string1 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit2 string1 string2 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit3 string2 string3 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit4 string3 string4 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit5 string4 string5 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit6 string5 string6 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit7 string6 string7 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit8 string7 string8 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit9 string8 string9 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit10 string9 string10 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit11 string10 string11 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit12 string11 string12 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit13 string12 string13 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit14 string13 string14 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit15 string14 string15 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit16 string15 string16 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit17 string16 string17 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit18 string17 string18 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit19 string18 string19 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit20 string19 string20 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit21 string20 string21 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit22 string21 string22 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit23 string22 string23 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit24 string23 string24 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit25 string24 string25 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit26 string25 string26 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit27 string26 string27 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit28 string27 string28 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit29 string28 string29 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit30 string29 string30 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit31 string30 string31 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit32 string31 string32 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit33 string32 string33 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit34 string33 string34 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit35 string34 string35 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit36 string35 string36 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit37 string36 string37 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit38 string37 string38 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit39 string38 string39 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit40 string39 string40 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit41 string40 string41 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit42 string41 string42 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit43 string42 string43 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit44 string43 string44 VSS sky130_fd_pr__res_high_po_0p69 l=7.4
Xunit45 string44 bottom VSS sky130_fd_pr__res_high_po_0p69 l=7.4

* enable, off in sleep; wide so its drop moves VREF by well under 1 mV
Xsleep_inv_n awake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_inv_p awake SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable bottom awake VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code complements
Xref0_inv_n ref0_b REF0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xref0_inv_p ref0_b REF0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xref1_inv_n ref1_b REF1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xref1_inv_p ref1_b REF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xref2_inv_n ref2_b REF2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xref2_inv_p ref2_b REF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 3:8 decoder, NAND3 low selects; code k closes the switch on tap k+1
Xselect0_p1 select0_b ref2_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect0_p2 select0_b ref1_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect0_p3 select0_b ref0_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect0_n1 select0_b ref2_b select0_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect0_n2 select0_m1 ref1_b select0_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect0_n3 select0_m2 ref0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect1_p1 select1_b ref2_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect1_p2 select1_b ref1_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect1_p3 select1_b REF0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect1_n1 select1_b ref2_b select1_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect1_n2 select1_m1 ref1_b select1_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect1_n3 select1_m2 REF0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect2_p1 select2_b ref2_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect2_p2 select2_b REF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect2_p3 select2_b ref0_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect2_n1 select2_b ref2_b select2_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect2_n2 select2_m1 REF1 select2_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect2_n3 select2_m2 ref0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect3_p1 select3_b ref2_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect3_p2 select3_b REF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect3_p3 select3_b REF0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect3_n1 select3_b ref2_b select3_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect3_n2 select3_m1 REF1 select3_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect3_n3 select3_m2 REF0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect4_p1 select4_b REF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect4_p2 select4_b ref1_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect4_p3 select4_b ref0_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect4_n1 select4_b REF2 select4_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect4_n2 select4_m1 ref1_b select4_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect4_n3 select4_m2 ref0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect5_p1 select5_b REF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect5_p2 select5_b ref1_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect5_p3 select5_b REF0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect5_n1 select5_b REF2 select5_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect5_n2 select5_m1 ref1_b select5_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect5_n3 select5_m2 REF0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect6_p1 select6_b REF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect6_p2 select6_b REF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect6_p3 select6_b ref0_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect6_n1 select6_b REF2 select6_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect6_n2 select6_m1 REF1 select6_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect6_n3 select6_m2 ref0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

Xselect7_p1 select7_b REF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7_p2 select7_b REF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7_p3 select7_b REF0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7_n1 select7_b REF2 select7_m1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect7_n2 select7_m1 REF1 select7_m2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xselect7_n3 select7_m2 REF0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* tap switches, a few kohm against the 34 kohm source at code 7
Xswitch0 VREF select0_b string1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch1 VREF select1_b string2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch2 VREF select2_b string3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch3 VREF select3_b string4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch4 VREF select4_b string5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch5 VREF select5_b string6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch6 VREF select6_b string7 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch7 VREF select7_b string8 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF is decoupled to a plate node rather than to VSS. While PRE_B is low the plate is
* switched to VDD, so VREF follows a supply step at once, as the precharged RBL does.
* Once PRE_B rises the plate floats on the hold capacitor, so VREF holds against VSS
* like the floating RBL.

* plate switch drive, local so PRE_B sees one small gate
Xplate_inv1_n plate_b PRE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xplate_inv1_p plate_b PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* turns the 60 um switch off within 0.25 ns of PRE_B
Xplate_inv2_n plate_gate plate_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xplate_inv2_p plate_gate plate_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* plate switch, 6 x 10 um, about 50 ohm, so the plate returns to VDD within a few ns after a read
Xplate_switch1 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplate_switch2 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplate_switch3 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplate_switch4 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplate_switch5 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xplate_switch6 plate plate_gate VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* coupling capacitor, 8 x 625 um2 of MIM for 10 pF, m3_2 stacked over m3_1
* Only 0.04 to 0.32 V sits across it, too little to invert a MOS capacitor. 5 pF let VREF droop
* 18 mV at tt while 16 pairs turned on and steered, against a quarter step of 10 mV.
Xcouple1 VREF plate sky130_fd_pr__cap_mim_m3_1 W=25 L=25
Xcouple2 VREF plate sky130_fd_pr__cap_mim_m3_2 W=25 L=25
Xcouple3 VREF plate sky130_fd_pr__cap_mim_m3_1 W=25 L=25
Xcouple4 VREF plate sky130_fd_pr__cap_mim_m3_2 W=25 L=25
Xcouple5 VREF plate sky130_fd_pr__cap_mim_m3_1 W=25 L=25
Xcouple6 VREF plate sky130_fd_pr__cap_mim_m3_2 W=25 L=25
Xcouple7 VREF plate sky130_fd_pr__cap_mim_m3_1 W=25 L=25
Xcouple8 VREF plate sky130_fd_pr__cap_mim_m3_2 W=25 L=25

* hold capacitor, 60 x 60 um2 of gate for about 28 pF, under the MIM, so the floating plate
* barely divides the coupling capacitor while sensing
Xhold1 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold2 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold3 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold4 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold5 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold6 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold7 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold8 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold9 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold10 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold11 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold12 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold13 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold14 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold15 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold16 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold17 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold18 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold19 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold20 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold21 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold22 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold23 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold24 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold25 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold26 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold27 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold28 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold29 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold30 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold31 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold32 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold33 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold34 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold35 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold36 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold37 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold38 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold39 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold40 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold41 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold42 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold43 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold44 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold45 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold46 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold47 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold48 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold49 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold50 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold51 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold52 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold53 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold54 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold55 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold56 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold57 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold58 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold59 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold60 VSS plate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends hinread_ladder
