* The cells of bench core
* aq_core
.subckt aq_core VDD VSS
.ends
