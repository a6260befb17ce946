* ------------------------------------------------------------
* aq_ota.cir : dual-output OTA, binary-sliced input pair
* ------------------------------------------------------------

.subckt aq_ota VDD VSS INP INN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] OP ON

* input slices

* 32 units
XMP0 drain_p INP IT[0] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* 32 units
XMN0 drain_n INN IT[0] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* 1 unit
XMP1 drain_p INP IT[1] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 unit
XMN1 drain_n INN IT[1] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 units
XMP2 drain_p INP IT[2] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
* 2 units
XMN2 drain_n INN IT[2] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
* 4 units
XMP3 drain_p INP IT[3] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
* 4 units
XMN3 drain_n INN IT[3] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
* 8 units
XMP4 drain_p INP IT[4] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* 8 units
XMN4 drain_n INN IT[4] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* 16 units
XMP5 drain_p INP IT[5] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
* 16 units
XMN5 drain_n INN IT[5] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
* 32 units
XMP6 drain_p INP IT[6] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* 32 units
XMN6 drain_n INN IT[6] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* 64 units
XMP7 drain_p INP IT[7] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64
* 64 units
XMN7 drain_n INN IT[7] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64

* diode load, short for speed
XML1 drain_p drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* diode load, short for speed
XML2 drain_n drain_n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* OP source, two load units
XMS1 OP drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* ON source, two load units
XMS2 ON drain_n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* one load unit, half current
XMS3 bias_p drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one load unit, half current
XMS4 bias_n drain_n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode margin, about 0.15 V
XRB1 bias_p gate_p VSS sky130_fd_pr__res_high_po W=0.35 L=8
* one unit, half current
XMC1 gate_p bias_p mid_p VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* one unit, half current
XMM1 mid_p gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* two units, ON sink cascode
XMC2 ON bias_p sink_on VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
* two units, ON sink
XMM2 sink_on gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2

* cascode margin, about 0.15 V
XRB2 bias_n gate_n VSS sky130_fd_pr__res_high_po W=0.35 L=8
* one unit, half current
XMC3 gate_n bias_n mid_n VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* one unit, half current
XMM3 mid_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* two units, OP sink cascode
XMC4 OP bias_n sink_op VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
* two units, OP sink
XMM4 sink_op gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2

.ends aq_ota
