* The cells of bench noise
* aq_ddta, extracted by the project
* aq_ddta
.subckt aq_ddta VDD VSS
.ends
