# Hand-made limits for the datasheet tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function"
figure = "osc.amp_min_mv"
min = 150
unit = "mV"
about = "whole circuit at every corner: the smaller of the I and Q peak amplitudes"

[[spec]]
name = "bias_loop"
figure = "bias.loop_gain"
max = 0.8
unit = "V/V"
about = "positive-feedback loop gain of the constant-gm reference"

[[spec]]
name = "trim_freq"
figure = "trim.f_err_pct"
max = 1.0
unit = "%"
about = "after trim, |f - 8.00 MHz| / 8.00 MHz at the procedure's code"

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 15.0
unit = "us"
samples = 2
corners = ["tt", "ss_cold"]
about = "time from enable to 90% of the final amplitude at both outputs"

[[spec]]
name = "drift"
figure = "drift.max_dev_pct"
max = 3.0
unit = "%"
stretch = true
about = "after a single trim at 27 C, the largest frequency error over -40 to 85 C"
