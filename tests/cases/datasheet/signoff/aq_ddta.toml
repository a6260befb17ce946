# Hand-made configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "noise"
figure = "noise.vn_1mhz_nv"
max = 30.0
unit = "nV/rtHz"
about = "DDTA input-referred noise density at 1 MHz"
