* ---------------------------------------------------------------------------
* aq_top.spice : I/Q oscillator macro, hand-written above the blocks
* ---------------------------------------------------------------------------

* bias and trim DAC
.subckt aq_control VDD VSS EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
+ VBN VCM IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0]
Xbias VDD VSS EN IREF VBN VCM aq_bias
Xdac  VDD VSS EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] IREF
+     IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] aq_dac
.ends aq_control

* oscillator and output buffers
.subckt aq_signal VDD VSS EN VBN VCM IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] IOUT QOUT
Xcore VDD VSS EN VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] I Q aq_core
Xbufi VDD VSS I VBN IOUT aq_buf
Xbufq VDD VSS Q VBN QOUT aq_buf
Cw_io IOUT VSS 10f
Cw_qo QOUT VSS 10f
.ends aq_signal

* macro
.subckt aq_top VDD VSS EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] IOUT QOUT
Xcontrol VDD VSS EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
+        VBN VCM IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] aq_control
Xsignal  VDD VSS EN VBN VCM IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] IOUT QOUT aq_signal

* estimated wire loads
* The DAC lines, VBN and VCM cross from the bias corner to the core, about
* 100 um each at 0.2 fF/um.
Cw_it7 IT[7] VSS 20f
Cw_it6 IT[6] VSS 20f
Cw_it5 IT[5] VSS 20f
Cw_it4 IT[4] VSS 20f
Cw_it3 IT[3] VSS 20f
Cw_it2 IT[2] VSS 20f
Cw_it1 IT[1] VSS 20f
Cw_it0 IT[0] VSS 20f
Cw_vcm VCM   VSS 40f
Cw_vbn VBN   VSS 40f
.ends aq_top
