* ---------------------------------------------------------------------------
* aq_core.spice : DDTA and RC network, hand-written above the leaves
* ---------------------------------------------------------------------------

.subckt aq_core VDD VSS EN VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] I Q

* oscillator
Xddta VDD VSS EN I VCM N2 VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] Q N2 I aq_ddta
Xrc   VSS I N2 Q aq_rc

* estimated strap loads
* Straps run about 60 um between the DDTA and the capacitor array at 0.2 fF/um
* on metal 2, plus the pin stubs.
Cw_i   I   VSS 15f
Cw_n2  N2  VSS 15f
Cw_q   Q   VSS 20f

.ends aq_core
