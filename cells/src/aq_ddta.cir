* ------------------------------------------------------------
* aq_ddta.cir : DDTA with start preset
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

.ends aq_ddta
