.. model_blocks_1.rst : first recorded attempt at a model from block runs

Model from block runs, attempt 1: small-signal port admittances
================================================================

Change: the extracted aq_ddta and aq_rc in the core's connection, n1 and n2
driven by AC sources at VCM, tails fed by the bench at the DAC's unit current
(0.976 uA at tt) with 0, 28, 92 and 155 units. The two-port admittance Y(jw)
at n1 and n2 was read from 2 to 20 MHz. The oscillation was taken where
det(Y + diag(0, Gd)) = 0 with a real clamp conductance Gd at n2, which fixes f
by the imaginary part of Y12 Y21 / Y11 - Y22.

Run: by hand at tt on the extraction of commit b3f8d46, this session's
scratch scripts (not kept). Transistor references: closed-loop runs of the
whole macro at tt, the same extraction.

Result: 6.41 MHz at 28 units (transistors 5.23 MHz at code 0, +22.6%),
12.60 MHz at 92 units (9.20 MHz at code 64, +37%) and 18.19 MHz at 155 units
(11.80 MHz at code 127, +54%). The limit is 2%.

Cause of the miss: the oscillator runs far into the OTA's compression. The
input pair of each slice is linear over about +-0.15 V and W swings 0.23 to
0.39 V, so the small-signal gm (6.1 A/V per ampere of tail at 28 units, 4.6
at 155) overstates the loop gain, and more so at high codes.
