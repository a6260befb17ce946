# Hand-made configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "core_startup"
figure = "core.t90_us"
max = 15.0
unit = "us"
about = "the drawn core alone: time from enable to 90% of the final amplitude"
