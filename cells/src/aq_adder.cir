* ------------------------------------------------------------
* aq_adder.cir : source-coupled adder W = Y1 + Y3 - Y2
* ------------------------------------------------------------

.subckt aq_adder VDD VSS Y1 Y2 Y3 VBN W

* split tails

* Each input device has its own sink and the pair is degenerated between the
* sources, so the tail swing moves both halves alike and the pairs stay linear
* over the 0.3 V n2 swing.
* half tail of pair A, about 45 uA
XM5 tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=19 L=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
* half tail of pair A, about 45 uA
XM11 tail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 W=19 L=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
* half tail of pair B, about 45 uA
XM6 tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=19 L=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
* half tail of pair B, about 45 uA
XM12 tail_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=19 L=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58

* input pairs

* pair A, wide for noise and headroom
XM1 out_a Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair A, wide for noise and headroom
XM2 out_b Y2 tail_c VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair B, same as pair A
XM3 out_a Y3 tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair B, same as pair A
XM4 out_b W tail_d VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration of pair A, about 1.5 kOhm
XR2 tail_a tail_c VSS sky130_fd_pr__res_high_po W=0.35 L=1.6
* degeneration of pair B, about 1.5 kOhm
XR3 tail_b tail_d VSS sky130_fd_pr__res_high_po W=0.35 L=1.6

* load and output

* load mirror, both pairs
XM9 out_b out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* load mirror, both pairs
XM10 out_a out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 1.5x the load, matches the sink
XM7 W out_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=54 L=1 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
* 15x the VBN reference, 150 uA
XM8 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* zero nulling resistor
XR1 out_a comp VSS sky130_fd_pr__res_high_po W=1.41 L=14
* Miller capacitor, small for loop gain at 8 MHz
XC1 comp W sky130_fd_pr__cap_mim_m3_1 W=8 L=8

.ends aq_adder
