* Input registers and self-timed read and write sequencer
.subckt hinread_control CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 SLEEP RET AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PRE_B TAIL EQ LAT RDP WRP WDE SLEEP_IDLE RET_IDLE VDD VSS

* sleep and retention requests
xsleep_any SLEEP RET AWAKE VDD VSS hinread_nor2
xret_inv RET RET_B VDD VSS hinread_inv

* SLEEP_IDLE and RET_IDLE switch the clock gate, reference, bias and array header only once the
* one-shot is idle (GO1 low), so an access that is running when SLEEP or RET rises completes. The
* delay stage makes the gated requests below fall before the held clock can rise.
xsleep_wait AWAKE AWAKE_LATE VDD VSS hinread_delay
xsleep_idle AWAKE_LATE GO1 SLEEP_IDLE VDD VSS hinread_nor2
xret_wait RET_B RET_LATE_B VDD VSS hinread_delay
xret_idle RET_LATE_B GO1 RET_IDLE VDD VSS hinread_nor2

* Clock gate. In SLEEP and RET the internal clock is held high, so the master of every register
* stays closed while the pins toggle. CLK sits on the lower PMOS and the NMOS sized as the
* predriver it replaces, so a toggling CLK draws nothing from VDD while the gate is held.
Xclock_gate_p1 clock_gate_x SLEEP_IDLE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclock_gate_p2 CLOCK_B CLK clock_gate_x VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclock_gate_n1 CLOCK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_gate_n2 CLOCK_B SLEEP_IDLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_out CLOCK_B CLOCK VDD VSS hinread_drv

* address and data registers
xa0_reg A0 CLOCK AR0 VDD VSS hinread_dff
xa1_reg A1 CLOCK AR1 VDD VSS hinread_dff
xa2_reg A2 CLOCK AR2 VDD VSS hinread_dff
xa3_reg A3 CLOCK AR3 VDD VSS hinread_dff
xd0_reg D0 CLOCK DR0 VDD VSS hinread_dff
xd1_reg D1 CLOCK DR1 VDD VSS hinread_dff
xd2_reg D2 CLOCK DR2 VDD VSS hinread_dff
xd3_reg D3 CLOCK DR3 VDD VSS hinread_dff
xd4_reg D4 CLOCK DR4 VDD VSS hinread_dff
xd5_reg D5 CLOCK DR5 VDD VSS hinread_dff
xd6_reg D6 CLOCK DR6 VDD VSS hinread_dff
xd7_reg D7 CLOCK DR7 VDD VSS hinread_dff
xd8_reg D8 CLOCK DR8 VDD VSS hinread_dff
xd9_reg D9 CLOCK DR9 VDD VSS hinread_dff
xd10_reg D10 CLOCK DR10 VDD VSS hinread_dff
xd11_reg D11 CLOCK DR11 VDD VSS hinread_dff
xd12_reg D12 CLOCK DR12 VDD VSS hinread_dff
xd13_reg D13 CLOCK DR13 VDD VSS hinread_dff
xd14_reg D14 CLOCK DR14 VDD VSS hinread_dff
xd15_reg D15 CLOCK DR15 VDD VSS hinread_dff

* EN and WE are decoded before they are registered, so each access starts from a flop of its
* own that was low in every other cycle. The read and write outputs then cannot glitch when
* WE changes from one cycle to the next.
* SLEEP and RET block the requests at once. EN and WE sit on the lower NMOS of their NANDs, so
* while asleep their toggling moves no internal node.
xen_gate AWAKE EN EN_B VDD VSS hinread_nand2
xwe_gate AWAKE WE WE_B VDD VSS hinread_nand2
xwe_inv WE_B WE_AWAKE VDD VSS hinread_inv
xread_req EN_B WE_AWAKE READ_D VDD VSS hinread_nor2
xwrite_req EN_B WE_B WRITE_D VDD VSS hinread_nor2

* The two access flops are the one-shot. The end of the delay line resets them, and the reset
* holds until the falling edge has run down the line again (about 10 ns after CLK at tt).
* A clock edge inside that window is lost, which sets the shortest cycle.
xread_reg READ_D CLOCK RESET READ VDD VSS hinread_dffr
xwrite_reg WRITE_D CLOCK RESET WRITE VDD VSS hinread_dffr

* Start of the delay line. With three hvt inverters PRE_B rises 1.15 ns after TAIL at ss, against
* 1.19 ns with the seven faster ones before (timing bench, runs hvt4_timing_ss and base_timing_ss).
xgo_or READ WRITE GO_B VDD VSS hinread_nor2
xgo1 GO_B GO1 VDD VSS hinread_inv
xgo2 GO1 GO2 VDD VSS hinread_inv
xgo3 GO2 TAP0 VDD VSS hinread_inv

* delay line, about 0.37 ns a stage at tt
xline1 TAP0 TAP1 VDD VSS hinread_delay
xline2 TAP1 TAP2 VDD VSS hinread_delay
xline3 TAP2 TAP3 VDD VSS hinread_delay
xline4 TAP3 TAP4 VDD VSS hinread_delay
xline5 TAP4 TAP5 VDD VSS hinread_delay
xline6 TAP5 TAP6 VDD VSS hinread_delay
xline7 TAP6 TAP7 VDD VSS hinread_delay
xline8 TAP7 TAP8 VDD VSS hinread_delay
xline9 TAP8 TAP9 VDD VSS hinread_delay
xline10 TAP9 TAP10 VDD VSS hinread_delay
xline11 TAP10 TAP11 VDD VSS hinread_delay
xline12 TAP11 TAP12 VDD VSS hinread_delay

* end of line resets the one-shot
xreset1 TAP12 TAP12_B VDD VSS hinread_inv
xreset2 TAP12_B RESET VDD VSS hinread_inv

* inverted taps for the trailing edges
xtap5_inv TAP5 TAP5_B VDD VSS hinread_inv
xtap7_inv TAP7 TAP7_B VDD VSS hinread_inv
xtap8_inv TAP8 TAP8_B VDD VSS hinread_inv
xtap9_inv TAP9 TAP9_B VDD VSS hinread_inv
xtap10_inv TAP10 TAP10_B VDD VSS hinread_inv
xtap11_inv TAP11 TAP11_B VDD VSS hinread_inv

* Each output is one window of the line, from the rise of its first tap to the rise of its
* second. Move an edge by moving its tap. TAIL and WDE start from the access flop itself.

* TAIL, flop to tap 8
xtail_gate READ TAP8_B TAIL_N VDD VSS hinread_nand2
xtail_inv TAIL_N TAIL_1 VDD VSS hinread_inv
xtail_pre TAIL_1 TAIL_2 VDD VSS hinread_predrv
xtail_drv TAIL_2 TAIL VDD VSS hinread_drv

* PRE_B, taps 1 to 9. Held one stage past TAP0 so that the pair's common source, which falls
* about 0.14 V as the tail turns on, has mostly settled before RBL floats; it couples to RBL
* through M1's gate.
xpre_gate READ TAP1 TAP9_B PRE_N VDD VSS hinread_nand3
xpre_inv PRE_N PRE_1 VDD VSS hinread_inv
xpre_pre PRE_1 PRE_2 VDD VSS hinread_predrv
xpre_drv PRE_2 PRE_B VDD VSS hinread_drv

* RDP, taps 1 to 7, with PRE_B
xrdp_gate READ TAP1 TAP7_B RDP_N VDD VSS hinread_nand3
xrdp_inv RDP_N RDP_1 VDD VSS hinread_inv
xrdp_pre RDP_1 RDP_2 VDD VSS hinread_predrv
xrdp_drv RDP_2 RDP VDD VSS hinread_drv

* EQ low, taps 2 to 10. A stored 0 is 80 mV below VREF 0.2 ns after RWL at ss, so EQ is
* released one stage after RDP and LAT one stage later.
xeq_gate READ TAP2 TAP10_B EQ_N VDD VSS hinread_nand3
xeq_pre EQ_N EQ_1 VDD VSS hinread_predrv
xeq_drv EQ_1 EQ VDD VSS hinread_drv

* LAT, taps 3 to 11, two stages after RDP
xlat_gate READ TAP3 TAP11_B LAT_N VDD VSS hinread_nand3
xlat_inv LAT_N LAT_1 VDD VSS hinread_inv
xlat_pre LAT_1 LAT_2 VDD VSS hinread_predrv
xlat_drv LAT_2 LAT VDD VSS hinread_drv

* WDE, flop to tap 7
xwde_gate WRITE TAP7_B WDE_N VDD VSS hinread_nand2
xwde_inv WDE_N WDE_1 VDD VSS hinread_inv
xwde_pre WDE_1 WDE_2 VDD VSS hinread_predrv
xwde_drv WDE_2 WDE VDD VSS hinread_drv

* WRP, taps 0 to 5
xwrp_gate WRITE TAP0 TAP5_B WRP_N VDD VSS hinread_nand3
xwrp_inv WRP_N WRP_1 VDD VSS hinread_inv
xwrp_pre WRP_1 WRP_2 VDD VSS hinread_predrv
xwrp_drv WRP_2 WRP VDD VSS hinread_drv
.ends
