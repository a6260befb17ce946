* ------------------------------------------------------------
* aq_buf.cir : bootstrapped native source follower
* ------------------------------------------------------------
.subckt aq_buf VDD VSS IN VBN OUT

* Native devices keep the output trough above 0.5 V at ss_cold, where an
* isolated-well nfet_01v8 or lvt follower would drop below 0.1 V. A native FET
* cannot sit in an isolated well, so both bodies are on VSS. XM3 follows IN and
* holds the drain-source voltage of XM1 nearly constant, which removes the
* gain loss from its output conductance.
* drain bootstrap, wider than XM1 for a lower gate-source voltage
XM3 VDD IN drain VSS sky130_fd_pr__nfet_03v3_nvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* follower, 24 um keeps 80 mV of margin on its Vds
XM1 drain IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail, 6 x VBN reference, 60 uA
XM2 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6

.ends
