* header_tt.spice : a model header in the form that signoff writes
.param mc_mm_switch=0
.lib /models/sky130.lib.spice tt
.temp 27
.param vdd=1.80
