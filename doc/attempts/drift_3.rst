.. drift_3.rst : third recorded attempt at the drift row

Drift, attempt 3: lvt base units in the trim DAC
================================================

Analysis: attempt 1 leaves 2.32% at ss_cold and 2.73% at ff_hot, from the
loop itself, which loses frequency with temperature at slow devices and low
supply and gains it at fast devices and high supply. A slope of the bias
alone moves both corners the same way. The trimmed code, however, differs by
corner (about 67 at ss_cold, 39 at tt, 15 at ff_hot), so the base slice (28
units) carries 29, 42 and 65% of the tail there. A base that falls with
temperature against the binary units therefore tilts the tail toward CTAT at
the fast corner and toward PTAT at the slow one, which is the sense both
corners need.

Change: built on attempt 1 on purpose. In aq_dac the 28 base units are
nfet_01v8_lvt of W 1.6 um and L 4 um on the regular input diode (W 8 um,
L 4 um), which gives 0.995 uA at 27 C and a base that runs 27% above the
binary units at -40 C and 15% below them at 85 C (block run at tt). In
aq_bias IREF became one eighth CTAT (6 uA and a half unit of 1 uA from the
constant-gm core, a half unit of 1 uA from the CTAT share), so that the tail
stays flat near the 8 MHz code. VBN is unchanged from attempt 1.

Run: by hand on commit 3d638b8, extracted core, aq_bias, aq_dac and aq_buf
from their schematics: a block run of aq_bias and aq_dac at the trimmed
codes with the slices held at 0.3 V, ``python3 -m aq.drift`` and
``python3 -m aq.trim`` at tt, ss_cold and ff_hot, and ``signoff sim
signoff/arago_quad.toml`` with the benches range (ss_cold, ff_hot), dac,
step and bias (the three corners; dac with its 20 samples) and reach
(ss_cold).

Result: the block run gives the tail changes in the table below, relative to
27 C, at the codes each corner trims to.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - -40 C (%)
     - 85 C (%)
   * - tt, 39
     - -0.5
     - +0.8
   * - ss_cold, 67
     - -4.8
     - +3.4
   * - ff_hot, 15
     - +6.2
     - -3.1

The drift row is met at the three corners with a margin of at least 1.7
points, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - -40 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - max_dev_pct
   * - tt
     - 39
     - 7.986
     - 7.988
     - 7.955
     - 0.56
   * - ss_cold
     - 71
     - 7.946
     - 8.017
     - 7.998
     - 0.67
   * - ff_hot
     - 13
     - 8.104
     - 8.000
     - 8.026
     - 1.30

What it costs elsewhere: every row checked is met. The table below gives the
figures beside those of the CI run of commit 61190ab.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - CI, commit 61190ab
   * - range, code 0 (MHz)
     - -
     - 4.400
     - 6.642
     - 3.647, 7.347
   * - range, code 127 (MHz)
     - -
     - 10.01
     - 14.29
     - 8.655, 15.32
   * - step (%)
     - 1.848
     - 1.523
     - 1.965
     - 1.82, 1.934, 1.598
   * - dac_monotonic (LSB, worst of 20)
     - -
     - 0.511
     - -
     - 0.5675 at ss_cold
   * - dac_base (LSB)
     - 28.01
     - 32.04
     - 26.09
     - 28, 28, 28
   * - trim residual (%)
     - 0.145
     - 0.184
     - 0.321
     - 0.304, 0.098, 0.244
   * - phase error (deg)
     - 0.45
     - 0.04
     - 1.12
     - at most 1.72 (20 samples)
   * - THD at I (%)
     - 11.08
     - 7.56
     - 12.61
     - 11.31, 8.21, 9.73
   * - amplitude (mV)
     - 248.5
     - 231.8
     - 229.1
     - 251.6, 266.9, 204.6
   * - supply current (mA)
     - 0.989
     - 0.896
     - 1.108
     - 0.977 at tt
   * - bias start-up (uA)
     - 8.15
     - 6.08
     - 10.81
     - 7.99, 5.53, 11.05

The step row at ff_hot rises from 1.598 to 1.965% against its limit of 2%,
because the base at 85 C is 26 LSB instead of 28 and the first step is the
largest there. The supply current and the THD at ff_hot keep the costs of
attempt 1. The reach bench at ss_cold gives code 127 at 8.51 MHz or more
(8.91 MHz with attempt 1, 7.10 MHz in the CI run of commit c1c31ae) and the
smaller amplitude 152.2 mV at -40 C and 1.62 V, and at 85 C and 1.62 V code 0
still does not settle at 150 mV. The trim, phase and THD figures are single
nominal runs, not the 20-sample rows, and the startup row was not run.

The correction rests on the trimmed code tracking the loop's own drift. A
sample whose code is set mostly by the capacitors or the resistor, not by
device speed, gets the base's tilt without needing it; no mismatch run of
the drift bench was made.

The change was not kept. The base mirrors a regular-Vt diode into lvt units,
so its share moves with the two implants' own spread, the step row is left
with 0.035 points of margin at ff_hot, and the start-up bench at ss_cold
(20 samples, ``signoff sim``, commit 215d9f9) put code 0 under 150 mV at I in
10 samples.
