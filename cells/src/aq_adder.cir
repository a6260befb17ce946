* ------------------------------------------------------------
* aq_adder.cir : one-stage adder W = Y1 + Y3 - Y2
* ------------------------------------------------------------

.subckt aq_adder VDD VSS Y1 Y2 Y3 VBN W

* tails

* pair A, 14 x VBN reference, 140 uA
XMT1 tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=1 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* pair B, same as pair A
XMT2 tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=1 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* input pairs

* pair A, wide for gm near weak inversion
XM1 sum Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
* pair A
XM2 W Y2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
* pair B, same as pair A
XM3 sum Y3 tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
* pair B, unity feedback from W
XM4 W W tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* load mirror

* diode, wide and short for a high sum node
XM5 sum sum VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
* output current source
XM6 W sum VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

.ends aq_adder
