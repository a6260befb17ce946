# Hand-made configuration for the datasheet tests

include = "signoff/arago_quad.limits.toml"

[[spec]]
name   = "reach_function"
figure = "reach.amp_min_mv"
min    = 150
unit   = "mV"
at     = {vdd = [1.62, 1.98], temp = [-40, 85]}
about  = "smaller peak amplitude of I and Q at the supply and temperature extremes of each corner"
