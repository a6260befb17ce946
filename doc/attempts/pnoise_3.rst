.. pnoise_3.rst : third recorded attempt at the phase-noise estimate

Phase-noise estimate, attempt 3: clamp knees at 0.36 VCM
========================================================

Change: the n2 clamp's knees moved from 0.30 to 0.36 VCM for a larger swing
at n1, since the estimate falls with the square of that swing. The ladder's
upper and lower resistors (XRL1, XRL2) went from L 25 um to 30.4 um and its
foot (XRL3) from 59.5 um to 54.1 um, so the ladder current stays near 13 uA.
The change of attempt 2 was reverted first.

Run: by hand at tt, ``python3 -m aq.pnoise --corner tt`` and ``python3 -m
aq.trim --corner tt`` on the extraction of the source of commit a7c036e with
this change, then ``signoff sim signoff/arago_quad.toml range`` at ss_cold.
The range at ff_hot was not run. The baseline is the one of attempt 1.

Result: the estimate improved by 0.8 dB only. The table compares the bench's
figures with the baseline (every phase-noise figure is an estimate from .noise
at the operating point).

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Attempt 3
   * - Estimate at 100 kHz (dBc/Hz)
     - -93.3
     - -94.1
   * - Leeson term with S at f0 (dBc/Hz)
     - -98.0
     - -99.5
   * - Flicker excess (dBc/Hz)
     - -96.2
     - -96.8
   * - Tail current FM (dBc/Hz)
     - -101.7
     - -101.7
   * - S at f0, at 100 kHz (nV/rtHz)
     - 50.7, 80.4
     - 53.2, 90.0
   * - Loop Q
     - 0.586
     - 0.549
   * - Swing at n1 (mV)
     - 275.5
     - 368.8
   * - Trimmed code, tail current (uA)
     - 41, 67.8
     - 63, 89.4
   * - Code 64 in the trim's search (MHz)
     - 9.191
     - 8.020

The shares barely moved. The NMOS sinks and diodes gave 60% of the noise
power at f0, and at 100 kHz they gave 48% and the PMOS copies 35% (24% as
1/f).

The trim at tt kept code 63 with a residual of 0.219%, THD at I of 13.02%,
336.6 mV, 1.053 mA and a phase error of 0.27 deg. Before trim, code 127 at
ss_cold ran at 7.482 MHz, under the 8.40 MHz of range_high, and code 0 at
3.355 MHz.

Cause of the miss: the swing at n1 grew by 34%, worth 2.5 dB on the two
noise terms, but the OTA runs further into compression and the loop ran 13%
slower at a given code. The trim took code 63 with 32% more tail current, so
S rose by 5% at f0 and 12% at 100 kHz, and the loop Q fell to 0.549. Most of
the gain was lost, and range_high at ss_cold fails by 11%, as the earlier
trials of the knees against the range had shown
(``arago_quad:spec:startup`` in ``signoff/pending``).
