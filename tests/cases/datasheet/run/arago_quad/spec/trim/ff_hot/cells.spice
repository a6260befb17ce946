* The cells of the bench
* aq_core, extracted by the project
* aq_core
.subckt aq_core VDD VSS
.ends
