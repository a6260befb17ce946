.. model_blocks_3.rst : third recorded attempt at a model from block runs

Model from block runs, attempt 3: state equations in time
==========================================================

Change: the loop integrated in time as a real-number model would run it.
C1' 5.17 pF, C2' 3.59 pF and 0.264 pF between n1 and n2 from the ports at
zero tail; R 7.19 kOhm from a DC run of aq_rc; the adder's two inputs as
second-order responses fitted to the AC block run (from n1 1.045 with 52.7
MHz and Q 0.55, from n2 0.994 with 76.6 MHz and Q 0.48); the OTA and clamp
as static tables from DC block runs, I_ON(W, n1) and I_OP(W, n2) normalized
by the tail at 28 and 155 units and interpolated in ln(units); the DAC as its
unit current times the units.

Run: by hand at tt on the extraction of commit b3f8d46, step 0.25 ns, 14 us,
scratch scripts not kept. References as in attempt 1.

Result: 5.33 MHz at code 0 (+1.9%), 10.87 MHz at code 64 (+18.1%) and
14.49 MHz at code 127 (+22.8%); amplitudes at n1 of 0.185 and 0.378 V
against 0.186 and 0.392 V on the transistors. With one-dimensional tables
(OTA against W, clamp against n2 alone) the errors were +2.0%, +19.8% and
+25.0%. The limit is 2%.

Cause of the miss: as in attempt 2. The amplitudes agree, so the clamp and
the compression are modelled well enough, but the large-signal delay around
n2 and W is not in any static table or small-signal response. Driving n1
alone with the rest of the core closed (a fourth try) leaves the n2 side's
own positive feedback free, and n2 latches against the clamp, so that side
cannot be characterised open either.
