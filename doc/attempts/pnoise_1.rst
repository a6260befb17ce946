.. pnoise_1.rst : first recorded attempt at the phase-noise estimate

Phase-noise estimate, attempt 1: OTA sinks at W/L 2
===================================================

Change: the OTA's NMOS sinks and their diodes (XMM1 to XMM4 in
``cells/src/aq_ota.cir``) went from W 16 um, L 1 um to W 4 um, L 4 um, two
units each, so W/L fell from 32 to 2 at the same gate area. In the baseline
these four devices gave 57% of the loop-referred noise power at f0, nearly
all of it thermal, at a gm/Id of 15.5 and 43 to 46 uA each.

Run: by hand at tt, ``python3 -m aq.pnoise --corner tt`` and ``python3 -m
aq.trim --corner tt`` on the extraction (``make netlist layout pex``) of the
source of commit a7c036e with this change, then ``signoff sim
signoff/arago_quad.toml range`` at ss_cold and ff_hot on the same build. The
baseline is the same two commands on the unchanged source of that commit,
whose estimate equals the CI figure. Device shares come from .noise runs of
the bench's own loop deck (``build/pnoise/tt/pnoise_loop.sp``) with ngspice's
per-device summary, scratch scripts not kept.

Result: the estimate improved by 0.7 dB only. The table compares the bench's
figures with the baseline. Every phase-noise figure is an estimate from .noise
at the operating point, not a periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Attempt 1
   * - Estimate at 100 kHz (dBc/Hz)
     - -93.3
     - -94.0
   * - Leeson term with S at f0 (dBc/Hz)
     - -98.0
     - -100.8
   * - Flicker excess (dBc/Hz)
     - -96.2
     - -96.1
   * - Tail current FM (dBc/Hz)
     - -101.7
     - -101.7
   * - S at f0, at 100 kHz (nV/rtHz)
     - 50.7, 80.4
     - 41.2, 81.5
   * - Loop Q
     - 0.586
     - 0.601
   * - Swing at n1 (mV)
     - 275.5
     - 300.0
   * - Trimmed code, tail current (uA)
     - 41, 67.8
     - 52, 78.6
   * - Code 64 in the trim's search (MHz)
     - 9.191
     - 8.543

The sinks' share of the noise power at f0 fell from 57% to 28%, and the PMOS
copies (XMS1 to XMS4) now lead with 31%. At 100 kHz the PMOS copies hold 34%
of the power (22% as 1/f), the sinks 24% (13% as 1/f) and aq_bias's
constant-gm reference 16%.

The trim at tt kept code 52 with a residual of 0.175%, THD at I of 7.53%
(baseline 11.30%), 273.9 mV (251.6), 1.003 mA (0.977) and a phase error of
2.37 deg (0.55), which is over the 2 deg of phase_err. Before trim, code 127
at ss_cold ran at 7.887 MHz, under the 8.40 MHz of range_high (8.655 MHz in
the CI run of commit 61190ab), and code 0 at 3.357 MHz. At ff_hot code 0 ran
at 6.597 MHz and code 127 at 13.393 MHz.

Cause of the miss: at W/L 2 the sinks run at about 0.44 V of overdrive and a
gm/Id of 4.3, which lowers their thermal noise but raises the sink stack by
about 0.26 V and moves the loop's DC point. The loop then runs 7% slower at a
given code. Two scratch runs of the bench's loop deck at code 41, with the
four devices edited in a copy of the baseline extraction, gave these
operating figures and the loop's natural frequency: 7.30 MHz at this size and
7.41 MHz at a quarter of its gate area, against 8.03 MHz. The drop therefore
follows the operating point and not the mirror's pole. The trim therefore took code 52,
and the 16% higher tail current raised the noise of the remaining mirror
devices and of the reference. S at 100 kHz did not fall, since it is set by
the PMOS copies' 1/f and by thermal noise referred through the loop's gain at
100 kHz (more than half of the power there is thermal), so the flicker excess
stayed at -96.1 dBc/Hz. The slower loop also costs range_high at ss_cold and
the phase row.
