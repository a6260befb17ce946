* ------------------------------------------------------------
* aq_adder.cir : one-stage class-AB adder W = Y1 + Y3 - Y2
* ------------------------------------------------------------

.subckt aq_adder VDD VSS Y1 Y2 Y3 VBN W

* The pairs see the whole n1 swing (about 0.3 V) even when W tracks. A tailed
* pair at this current runs out of current near 0.1 V and the oscillator then
* latches with n1 on VSS, so each input device has its source held by a
* flipped follower from the other input instead of a tail. Both pairs are
* identical, so their large-signal curves cancel and W stays linear.

* follower bias

* 11 uA from the VBN reference
XMB1 bias_p VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* long for low noise, one unit of the follower sources
XMB2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair A, Y1 against Y2

* Y1 input, wide for gm near weak inversion
XM1 sum Y1 deg_a VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* about 100 Ohm, caps the class-AB peak current
XR1 deg_a src_a VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
* Y2 input, same as XM1
XM2 W Y2 deg_b VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* about 100 Ohm, caps the class-AB peak current
XR2 deg_b src_b VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
* follower input, matches XM1 so its idle current copies the 33 uA source
XM3 fvf_a Y2 src_a VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* follower input, matches XM2
XM4 fvf_b Y1 src_b VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* follower shunt, sinks the peak current of XM1
XM5 src_a fvf_a VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* follower shunt, sinks the peak current of XM2
XM6 src_b fvf_b VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* follower source, 33 uA, long for low noise
XMS1 fvf_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* follower source, 33 uA, long for low noise
XMS2 fvf_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3

* pair B, Y3 against W

* Y3 input, same as XM1
XM11 sum Y3 deg_c VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* same as XR1
XR3 deg_c src_c VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
* unity feedback from W, same as XM1
XM12 W W deg_d VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* same as XR1
XR4 deg_d src_d VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
* follower input, same as XM3
XM13 fvf_c W src_c VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* follower input, same as XM3
XM14 fvf_d Y3 src_d VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* same as XM5
XM15 src_c fvf_c VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* same as XM5
XM16 src_d fvf_d VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* same as XMS1
XMS3 fvf_c bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* same as XMS1
XMS4 fvf_d bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3

* load mirror

* diode, wide for the peak current at 1.62 V
XML1 sum sum VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
* output source, same as XML1
XML2 W sum VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58

.ends aq_adder
