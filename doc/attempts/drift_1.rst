.. drift_1.rst : first recorded attempt at the drift row

Drift, attempt 1: IREF and VBN mixed with a CTAT share
======================================================

Analysis: with the constant-gm reference of commit a7c036e, the trimmed code
41 runs at 6.865 MHz at -40 C and 8.540 MHz at 85 C at tt (14.19%). Both
currents that leave aq_bias follow the reference, which rises with
temperature: the OTA tail through IREF and the DAC, and the adder and buffer
tails through VBN. The closed loop was run by hand at code 41 on that commit
with each of them replaced by an ideal source held at its 27 C value. The table below gives the
frequency at the two temperature extremes (27 C: 8.023 MHz).

.. list-table::
   :header-rows: 1

   * - Feeds of the loop
     - -40 C (MHz)
     - 85 C (MHz)
   * - both from the reference (main)
     - 6.865
     - 8.540
   * - IREF ideal, VBN from the reference
     - 7.563
     - 8.104
   * - IREF and VBN ideal
     - 8.073
     - 7.962

The loop itself moves by +0.6 and -0.8% once both feeds are flat, so f is set
by the tail current (about I^0.5) and by the adder's bias (a 17% lower VBN at
-40 C costs 6.3%), not by R or the amplitude. Both lines must be flat. The
reference resistor alone cannot do it: an ideal resistor in place of XR1
needs a temperature coefficient near +0.2 %/K for a flat IREF, four times that
of res_high_po.

Change: in aq_bias the constant-gm outputs were cut to 2 units for IREF
(4 uA) and 3 units for VBN (6 uA), and a CTAT share was added. A copy of the
reference (4 uA) feeds two stacked lvt diodes (W 64 um, L 4 um), and an lvt
follower (W 8 um, L 4 um) puts one gate-source drop across a res_high_po of
L 215 um (about 6 uA, falling 13% from 27 to 85 C). A PMOS mirror of the
reference's unit returns 4 uA into IREF and 4 uA into VBN. IREF is thus half
CTAT and flat, and VBN is 40% CTAT and rises slightly, which offsets the
loop's own fall at tt. The constant-gm core, its start-up and the DAC are
unchanged.

Run: by hand on commit 17c6891, extracted core (``make netlist layout pex``),
aq_bias, aq_dac and aq_buf from their schematics:
``python3 -m aq.drift`` at tt, ss_cold and ff_hot, ``signoff sim
signoff/arago_quad.toml range`` and ``bias`` at the corners named,
``python3 -m aq.trim`` at tt, ss_cold and ff_hot, and a block run of aq_bias
and aq_dac at code 41 with the slices held at 0.3 V.

Result: the block run gives a tail of 67.94, 68.36 and 68.21 uA and a VBN
current of 9.73, 10.05 and 10.23 uA at -40, 27 and 85 C at tt (main: 55.2,
67.4 and 75.6 uA, and 8.22, 9.94 and 11.10 uA). The drift row is met at the
three corners, as the table below shows.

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
     - 7.982
     - 7.991
     - 7.920
     - 1.00
   * - ss_cold
     - 67
     - 8.137
     - 7.987
     - 7.815
     - 2.32
   * - ff_hot
     - 15
     - 7.781
     - 8.010
     - 8.195
     - 2.73

What it costs elsewhere: the rows checked hold, and the table below compares
them with the CI run of commit 61190ab. The range gains margin, because the
tail at ss_cold (-40 C) is now higher and at ff_hot (85 C) lower than the
reference alone gave.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - CI, commit 61190ab
   * - range, code 0 (MHz)
     - -
     - 4.215
     - 6.846
     - 3.647, 7.347
   * - range, code 127 (MHz)
     - -
     - 10.63
     - 13.95
     - 8.655, 15.32
   * - trim residual (%)
     - 0.114
     - 0.177
     - 0.431
     - 0.304, 0.098, 0.244
   * - phase error (deg)
     - 0.42
     - 0.34
     - 1.11
     - at most 1.72 (20 samples)
   * - THD at I (%)
     - 11.07
     - 7.38
     - 12.67
     - 11.31, 8.21, 9.73
   * - amplitude (mV)
     - 248.0
     - 227.5
     - 229.2
     - 251.6, 266.9, 204.6
   * - supply current (mA)
     - 0.989
     - 0.896
     - 1.107
     - 0.977 at tt
   * - bias start-up (uA)
     - 8.11
     - 7.13
     - 9.63
     - 7.99, 5.53, 11.05
   * - bias loop gain (V/V)
     - 0.581
     - 0.565
     - 0.595
     - 0.581, 0.565, 0.595

The supply current rises by 12 uA at tt (the CTAT branch draws 10 uA). THD
at ff_hot rises by 2.9 points because the trim now lands on code 13 instead
of 6, whose slices run at a lower current density. In hand runs at ff_hot
(85 C) with ideal feeds, code 6 on the old IREF (11.04 uA) gave 10.3% with the
new VBN, and code 13 gave 12.0% with the old VBN (13.73 uA), so about 0.6
points come with the lower adder bias. The trim residual and phase error are
single nominal runs, not the 20-sample rows.

The reach bench at ss_cold (``signoff sim ... reach --corner ss_cold``, four
supply and temperature extremes) gives code 127 at 8.91 MHz or more (7.10 MHz
in the CI run of commit c1c31ae, at -40 C and 1.98 V), the smaller amplitude
151.6 mV at -40 C and 1.62 V, and THD up to 17.0%. At 85 C and 1.62 V code 0
still does not settle at 150 mV, as before.

The drift left at ss_cold and ff_hot comes from the loop, not the bias. With
IREF and VBN ideal and flat (hand runs on commit 17c6891, each corner's
process and R and C), the loop at ss_cold process falls with
temperature (+2.4 and -2.0% at 1.62 V, +1.2 and -1.2% at 1.80 V, code 67),
and at ff_hot process it rises (-1.5 and +2.0% at 1.98 V, -0.1 and +0.7% at
1.80 V, code 15). Any temperature slope of the bias moves both corners the
same way, so a change to the bias can only trade ss_cold against ff_hot;
the present mix leaves them at 2.32 and 2.73%.

Attempt 3 builds on this change. In the start-up bench at ss_cold (20
samples, ``signoff sim``, commit 17c6891) code 0 settled under 150 mV at I in
11 samples, against 5 in the CI run of commit 61190ab. Attempt 4 adds wider
clamp knees for that. Neither change is in the design.
