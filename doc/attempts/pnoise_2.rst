.. pnoise_2.rst : second recorded attempt at the phase-noise estimate

Phase-noise estimate, attempt 2: OTA PMOS mirrors at four times the gate area
=============================================================================

Change: the OTA's PMOS loads and output copies (XML1, XMS1 and XMS3 at
L 0.5 um, XML2, XMS2 and XMS4 at L 0.35 um) went to twice their W and L, so
W/L and the headroom stay as they were and the gate area grows four times.
The clamp's copies of the same gates (XMQ1, XMQ2, XMR1, XMR2) were scaled
alike, so the clamp keeps its share of the tail. In the baseline the PMOS
copies gave 21% of the loop-referred noise power at 100 kHz as 1/f, the
largest 1/f share. The change of attempt 1 was reverted first.

Run: by hand at tt, ``python3 -m aq.pnoise --corner tt`` and ``python3 -m
aq.trim --corner tt`` on the extraction of the source of commit a7c036e with
this change, then ``signoff sim signoff/arago_quad.toml range`` at ss_cold.
The range at ff_hot was not run. The baseline is the one of attempt 1.

Result: the estimate improved by 0.3 dB only. The table compares the bench's
figures with the baseline (every phase-noise figure is an estimate from .noise
at the operating point).

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Attempt 2
   * - Estimate at 100 kHz (dBc/Hz)
     - -93.3
     - -93.6
   * - Leeson term with S at f0 (dBc/Hz)
     - -98.0
     - -98.5
   * - Flicker excess (dBc/Hz)
     - -96.2
     - -96.9
   * - Tail current FM (dBc/Hz)
     - -101.7
     - -100.4
   * - S at f0, at 100 kHz (nV/rtHz)
     - 50.7, 80.4
     - 56.6, 88.2
   * - Loop Q
     - 0.586
     - 0.543
   * - Swing at n1 (mV)
     - 275.5
     - 349.5
   * - Trimmed code, tail current (uA)
     - 41, 67.8
     - 66, 92.4
   * - Code 64 in the trim's search (MHz)
     - 9.191
     - 7.893

The PMOS copies' 1/f share at 100 kHz fell from 21% to 10%, but the NMOS
sinks and diodes rose to 58% of the noise power at f0 and 57% at 100 kHz
(13% as 1/f).

The trim at tt kept code 66 with a residual of 0.040%, THD at I of 13.21%,
318.8 mV, 1.038 mA and a phase error of 6.94 deg, far over the 2 deg of
phase_err. Before trim, code 127 at ss_cold ran at 7.822 MHz, under the
8.40 MHz of range_high, and code 0 at 2.984 MHz.

Cause of the miss: the larger gates slow the PMOS mirrors, which carry both
outputs, and the loop ran 14% slower at a given code. The trim took code 66
with 36% more tail current, so the sinks' noise grew, the tail FM grew by
1.3 dB (59.8 against 44.0 pA/rtHz, exponent 0.262) and the loop Q fell to
0.543. The larger swing at n1 did not make up for it. The same slow mirror
moved I against Q by 6.9 deg, as the longer PMOS mirrors of the first cut
did (``doc/design_notes.rst``).
