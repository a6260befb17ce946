* The cells of bench bias
* aq_bias
.subckt aq_bias VDD VSS
.ends
