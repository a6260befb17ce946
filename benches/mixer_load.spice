* ---------------------------------------------------------------------------
* mixer_load.spice : receiver mixer input seen by each output
* ---------------------------------------------------------------------------

.subckt aq_mixer_load IN VLO VMX VSS

* coupling, 22 x 22 um, about 1 pF
XC1  IN    GATE  sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* gate bias, 50 kOhm
XR1  GATE  VLO   VSS sky130_fd_pr__res_high_po W=0.35 L=52 mult=1 m=1

* switch pair, source and drain at the mixer common mode
XM1  VMX   GATE  VMX  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2  VMX   GATE  VMX  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* wire
Cw   IN    VSS   50f

.ends aq_mixer_load
