* aq_core in the form Magic extracts it: flat devices and wiring capacitance
.subckt aq_core VDD VSS EN VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] I Q
X1 I VSS sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X14 VBN EN xddta_vbn_on VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 I VSS 12.5f
C1 Q VSS 8.1f
.ends
