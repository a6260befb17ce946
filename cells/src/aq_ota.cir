* ------------------------------------------------------------
* aq_ota.cir : sliced OTA with a tail-scaled n2 clamp
* ------------------------------------------------------------

.subckt aq_ota VDD VSS INP INN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] OP ON

* input slices

* 32 units, the DAC base
XMP0 drain_p INP IT[0] VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* 32 units, the DAC base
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

* ------------------------------------------------------------
* PMOS loads
* ------------------------------------------------------------
* The loads are wide so that the full code 127 tail with fast devices at 85 C
* leaves about 0.35 V across them at 1.62 V. The N diode is cascoded and
* self-biased by a resistor, with the pair drain as the cascode gate, so the
* ON copy matches it. The P diode stays plain, because OP cannot be cascoded.
* load of the P half, moderate inversion at 100 uA
XML1 drain_p drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
* load of the N half, moderate inversion at 100 uA, short for speed
XML2 load_mn load_gn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=6
* diode cascode, twice the load for drain margin
XMLC2 load_gn drain_n load_mn VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=12
* cascode margin, about 0.13 V at 100 uA
XRD2 load_gn drain_n VSS sky130_fd_pr__res_high_po W=0.35 L=0.9

* ------------------------------------------------------------
* output copies
* ------------------------------------------------------------
* OP keeps a single PMOS, because n2 peaks near VCM + 0.4 V and leaves room
* for one saturated device only at 1.62 V. Its loss lands on n2, where it
* does not tilt the I/Q phase.
* OP source, 1:1 with the P load
XMS1 OP drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
* ON source, 1:1 with the N load
XMS2 on_mid load_gn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=6
* ON cascode, n1 lossless
XMSC2 ON drain_n on_mid VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=12
* The ON sink feed is cascoded so that its copy sees about the P diode's own
* drain voltage. Plain, with its drain on the sink diode near 0.7 V, it gave
* the ON sink 1.4 to 1.6 times the diode current and I lagged at -40 C.
* P copy for the ON sink, 1:1
XMS3 feed_p drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
* ON feed cascode, gate one NMOS VGS below the P diode
XMSC3 bias_p casc_p feed_p VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
* level shift, wide for a low VGS
XMF1 VDD drain_p casc_p VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift sink, I_tail / 16
XMF2 casc_p tail_copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N copy for the OP sink, 1:1
XMS4 copy_mn load_gn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=6
* N copy cascode
XMSC4 bias_n drain_n copy_mn VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=12

* ------------------------------------------------------------
* NMOS sinks
* ------------------------------------------------------------
* cascode margin, about 0.25 V at 100 uA
XRB1 bias_p gate_p VSS sky130_fd_pr__res_high_po W=0.35 L=2.6
* diode cascode, 1:1 with the sink cascode, twice the sink for drain margin
XMC1 gate_p bias_p mid_p VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* diode, 0.16 V saturation at 100 uA
XMM1 mid_p gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* ON sink cascode, twice the sink
XMC2 ON bias_p sink_on VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* ON sink, 1:1 with the diode
XMM2 sink_on gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2

* cascode margin, about 0.25 V at 100 uA
XRB2 bias_n gate_n VSS sky130_fd_pr__res_high_po W=0.35 L=2.6
* diode cascode, 1:1 with the sink cascode, twice the sink for drain margin
XMC3 gate_n bias_n mid_n VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* diode, 0.16 V saturation at 100 uA
XMM3 mid_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* OP sink cascode, twice the sink
XMC4 OP bias_n sink_op VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* OP sink, 1:1 with the diode
XMM4 sink_op gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2

* Lead into the N mirror gate, where it acts on both outputs and cancels the
* lag of the mirror poles. The area of a 32 um square centres the trimmed
* phase of tt, ss_cold and ff_hot on 90 deg, and a MIM is at most 30 um on a
* side, so the lead is two halves.
XCF1 load_gn INP sky130_fd_pr__cap_mim_m3_1 W=22.63 L=22.63
* second half of the lead
XCF2 load_gn INP sky130_fd_pr__cap_mim_m3_1 W=22.63 L=22.63

* clamp current, a fixed share of the tail

* The clamp lives here because only the OTA sees the tail current. Its strength
* follows the tail, so the clamp sets the amplitude at every code and the OTA
* gain, and with it the frequency, keeps following the DAC.
* copy of the P load
XMQ1 tail_top drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* copy of the N load
XMQ2 tail_top load_gn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10.5 L=0.35 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* The stacked diode holds the copies at the drain voltage of the replica
* copies, so both shares match and cancel in the ladder.
* replica of the lower clamp replica
XMQ5 tail_top tail_top tail_copy VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail share diode, I_tail / 8
XMQ3 tail_copy tail_copy VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half share, ladder amplifier
XMQ4 amp_tail tail_copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp levels

* senses VCM
XMA1 amp_out INN amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* senses the ladder midpoint
XMA2 amp_mirror ladder_mid amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load
XMA3 amp_mirror amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
XMA4 amp_out amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole of the ladder loop
XCA amp_out VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* ladder and upper replica supply, up to 60 uA in 0.2 V
XMA5 ladder_top amp_out VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4
* The ladder runs near 13 uA so that a replica current error of a few uA
* moves the knees by tens of mV only.
* upper knee, 0.30 x VCM above the midpoint
XRL1 ladder_top ladder_mid VSS sky130_fd_pr__res_high_po W=0.35 L=25
* lower knee, 0.30 x VCM below the midpoint
XRL2 ladder_mid ladder_low VSS sky130_fd_pr__res_high_po W=0.35 L=25
* ladder foot, midpoint held at VCM
XRL3 ladder_low VSS VSS sky130_fd_pr__res_high_po W=0.35 L=59.5
* replica current, P share
XMR1 level_low drain_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* replica current, N share
XMR2 level_low load_gn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10.5 L=0.35 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* replica of the lower clamp, 1/8 of its width
XMR3 level_low level_low ladder_low VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* takes the replica current back out of the ladder
XMR4 ladder_low tail_copy VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of the upper clamp, 1/8 of its width
XMR5 level_high level_high ladder_top VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail share sink, I_tail / 8
XMR6 level_high tail_copy VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp devices

* holds the gate against n2 coupling
XCK1 level_low VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* holds the gate against n2 coupling
XCK2 level_high VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* lower clamp, strength follows the tail
XMK1 VDD level_low OP VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
* upper clamp, bulk on VDD for a sharper knee
XMK2 VSS level_high OP VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58

.ends aq_ota
