* ------------------------------------------------------------
* aq_adder.cir : source-coupled adder W = Y1 + Y3 - Y2
* ------------------------------------------------------------

.subckt aq_adder VDD VSS Y1 Y2 Y3 VBN W

* 7.5x the VBN reference, 75 uA
XM5 tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 7.5x the VBN reference, 75 uA
XM6 tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* pair A, sized for the n2 trough
XM1 out_a Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair A, sized for the n2 trough
XM2 out_b Y2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair B, same as pair A
XM3 out_a Y3 tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair B, same as pair A
XM4 out_b W tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load mirror, long for gain
XM9 out_b out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* load mirror, long for gain
XM10 out_a out_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* 2x the load, matches the sink
XM7 W out_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 15x the VBN reference, 150 uA
XM8 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* zero nulling resistor
XR1 out_a comp VSS sky130_fd_pr__res_high_po W=1.41 L=14
* Miller capacitor
XC1 comp W sky130_fd_pr__cap_mim_m3_1 W=11 L=11

.ends aq_adder
