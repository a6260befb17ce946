* aq_core as the schematic writes it: subcircuit calls only
.subckt aq_core VDD VSS EN VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] I Q
Xddta VDD VSS EN I VCM N2 VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] Q N2 I aq_ddta
Xrc VSS I N2 Q aq_rc
.ends
.subckt aq_rc VSS N1 N2 W
C1 N1 VSS 6p
.ends
