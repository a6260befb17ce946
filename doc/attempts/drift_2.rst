.. drift_2.rst : second recorded attempt at the drift row

Drift, attempt 2: constant-gm resistor split with an isolated p-well resistor
=============================================================================

Change: a cheaper alternative to attempt 1, started from the bias of commit
a7c036e (no CTAT branch). The reference resistor XR1 (res_high_po, W 1.41 um,
L 51 um) was split into a res_high_po of L 24 um in series with a
res_iso_pw of W 2.65 um and L 3.6 um, its deep n-well on VDD. The p-well
resistor's coefficient of about +0.35 %/K raises that of the pair to about
+0.2 %/K, which an ideal resistor in place of XR1 showed to be needed for a
flat IREF. IREF and VBN both stay on the constant-gm core.

Run: by hand on commit b865980, extracted core, aq_bias, aq_dac and aq_buf
from their schematics: a block run of aq_bias and aq_dac at code 41 with the
slices held at 0.3 V, ``python3 -m aq.drift`` at tt, ss_cold and ff_hot.

Result: the block run at tt gives a tail of 64.25, 68.21 and 66.24 uA and a
VBN current of 9.56, 10.06 and 9.73 uA at -40, 27 and 85 C, so the reference
no longer rises but sags at both ends. The drift bench gives the figures in
the table below.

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
     - 7.704
     - 7.974
     - 7.730
     - 3.70
   * - ss_cold
     - 86
     - 7.826
     - 7.990
     - 7.666
     - 4.17
   * - ff_hot
     - 6
     - 7.630
     - 8.021
     - 7.962
     - 4.63

The range holds (``signoff sim ... range``): code 0 and code 127 run at 3.799
and 9.199 MHz at ss_cold and at 7.323 and 15.24 MHz at ff_hot. The trim at tt
lands on code 39 with 0.322% left, 0.44 deg of phase error, 11.12% THD at I,
248.0 mV and 0.978 mA. Nothing is added to the supply current.

Cause of the miss: the split reference no longer rises, but it is bowed. Its
current peaks near 27 C and falls by 3 to 6% toward both ends, partly from
the constant-gm core itself (an ideal linear resistor of +0.2 %/K still
leaves about -1.4 and -0.9%) and mostly from the p-well resistor's
second-order coefficient, which adds about 3.5% to its resistance at -40 C.
A linear coefficient can only trade one end against the other, so the
frequency sits 3.1 to 3.4% low at both ends at tt, and the loop's own
residual at ss_cold and ff_hot adds to it. Attempt 1 cancels the same bow
with the convex CTAT share. The circuit was reverted to attempt 1 (commit
300af7a).
