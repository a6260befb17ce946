* ------------------------------------------------------------
* aq_ddta.cir : DDTA with start preset and soft amplitude clamp
* ------------------------------------------------------------

.subckt aq_ddta VDD VSS EN Y1 Y2 Y3 Y4 VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] W OP ON

* enable

* inverter
XMI1 EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter
XMI2 EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBN pass gate
XMG1 VBN EN vbn_on VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the local bias off
XMG2 vbn_on EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core

Xadder VDD VSS Y1 Y2 Y3 vbn_on W aq_adder
Xota VDD VSS W Y4 IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] OP ON aq_ota

* start preset on Y1

* divider supply switch
XMP1 preset_top EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* preset near VCM + 0.3 V
XRP1 preset_top preset VSS sky130_fd_pr__res_high_po W=0.35 L=90
* preset near VCM + 0.3 V
XRP2 preset VSS VSS sky130_fd_pr__res_high_po W=0.35 L=240
* preset switch
XMP2 Y1 EN preset VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp bias

* 10 uA reference sink
XMB1 bias_p vbn_on VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS bias diode
XMB2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower clamp level

* VCM follower, clamp density
XMF1 VDD Y4 follow VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 0.27 V below the follower
XRF follow shift VSS sky130_fd_pr__res_high_po W=0.35 L=12
* follower and replica current
XMF2 shift vbn_on VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* quarter of the bias diode
XMF3 level_low bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the lower clamp
XMD1 level_low level_low stack VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica of the follower
XMD2 stack stack shift VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* upper clamp level

* 1.5x the bias diode
XMF4 vcm_up bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica of the follower
XMD3 vcm_up vcm_up up_step VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 0.27 V above the follower
XRH up_step follow VSS sky130_fd_pr__res_high_po W=0.35 L=25
* replica of the upper clamp
XMD4 vcm_up level_high level_high vcm_up sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half the VBN reference
XMF5 level_high vbn_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp devices

* holds the gate against n2 coupling
XCK1 level_low VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* holds the gate against n2 coupling
XCK2 level_high VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* lower clamp, on below VCM - 0.27 V
XMK1 VDD level_low Y3 VSS sky130_fd_pr__nfet_01v8_lvt W=256 L=0.5 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
* upper clamp, on above VCM + 0.27 V
XMK2 VSS level_high Y3 Y3 sky130_fd_pr__pfet_01v8_lvt W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58

.ends aq_ddta
