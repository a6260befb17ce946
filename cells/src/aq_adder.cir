* ------------------------------------------------------------
* aq_adder.cir : source-coupled adder W = Y1 + Y3 - Y2
* ------------------------------------------------------------

.subckt aq_adder VDD VSS Y1 Y2 Y3 VBN W

* split tails

* Each input device has its own sink and the pair is degenerated between the
* sources, so the tail swing moves both halves alike and the pairs stay linear
* over the 0.3 V n2 swing.
* half tail of pair A, 64 uA, long for low 1/f
XM5 tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
* half tail of pair A, 64 uA, long for low 1/f
XM11 tail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
* half tail of pair B, 64 uA, long for low 1/f
XM6 tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
* half tail of pair B, 64 uA, long for low 1/f
XM12 tail_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* input pairs

* pair A, wide so the tails sit high
XM1 out_a Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* pair A, wide so the tails sit high
XM2 out_b Y2 tail_c VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* pair B, same as pair A
XM3 out_a Y3 tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* pair B, same as pair A
XM4 out_b W tail_d VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* degeneration of pair A, about 0.75 kOhm
XR2 tail_a tail_c VSS sky130_fd_pr__res_high_po W=0.35 L=0.8
* degeneration of pair B, about 0.75 kOhm
XR3 tail_b tail_d VSS sky130_fd_pr__res_high_po W=0.35 L=0.8

* load and output

* load mirror, long for low 1/f
XM9 out_b out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=54 L=1.5 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
* load mirror, long for low 1/f
XM10 out_a out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=54 L=1.5 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
* 1.5x the load, matches the sink
XM7 W out_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=81 L=1.5 nf=1 ad=23.49 as=23.49 pd=162.58 ps=162.58
* 15x the VBN reference, 150 uA
XM8 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* zero nulling resistor
XR1 out_a comp VSS sky130_fd_pr__res_high_po W=1.41 L=14
* Miller capacitor, about 1.25 pF: the extracted aq_ddta peaks 5.0 dB at ff_hot with 21 um, so 25 um
XC1 comp W sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends aq_adder
