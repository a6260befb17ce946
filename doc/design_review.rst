.. ---------------------------------------------------------------------------
.. design_review.rst : known faults of the plan and their cover
.. ---------------------------------------------------------------------------

==============================
arago-quad design review table
==============================

1. Findings
===========

The plan was reviewed before any circuit work, and a second reading of the
plan added three cases. Each finding is listed below with its failing case, its
severity, the fix or the reason for none, and the test or run of this project
that covers it. Figures quoted here were worked by hand in the review unless a
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the amplitude set by OTA compression against a linear loss at n2,
       the settled gm is C1 Gd / (C1 - C2) whatever the tail current, so the
       code stops tuning (codes 26 to 127 all near 7.5 MHz at e = 5%).
     - critical
     - The OTA input pair is cut into binary slices, each tailed by its own DAC
       line, so every slice runs at one current density and gm follows the
       tail current. A soft clamp at n2, referenced to VCM, sets the amplitude.
     - osc bench (f against the measured tail current at codes 0, 42 and
       127: exponent 0.465 at tt, 0.509 at ss_cold, 0.425 at ff_hot in the CI
       run of commit c7f184e); range, step and trim rows
   * - R2
     - A fourth-root law with a 16-LSB base spans 1.729 against the 1.731
       needed at the signed corners and 1.97 at the crossings.
     - high
     - Constant current density gives f ~ I^0.5. The base is 32 LSB, so the
       first step is 1.55% and the span 2.23.
     - range_low, range_high, step and dac_base rows; the crossings run is not
       built yet and stands in the pending list
   * - R3
     - A low adder gain from n2 and the loop poles eat the capacitor excess, so
       a sample with too little excess dies at code 0.
     - high
     - C1 exceeds C2 by the excess chosen in aq_rc, sized for code 0 with the
       adder gain and the loop poles counted.
     - startup row (20 mismatch samples, codes 64 and 0 in each), range
       bench at code 0, function row
   * - R4
     - n2 swings below the input floor of the adder at ss_cold when VCM is
       0.9 V.
     - high
     - VCM about 1.0 V from aq_bias, the clamp holding n2 near its budget.
     - function and amplitude rows at ss_cold
   * - R5
     - A follower resting near 0.35 V leaves the mixer switches off, so a bench
       would judge a load that is not the product's.
     - high
     - Every oscillator bench loads IOUT and QOUT with the mixer input (1 pF
       MIM in series into two nfet_01v8 gates W 20 um L 0.15 um biased at
       1.2 V through 50 kOhm, plus 50 fF).
     - osc, law, range, step, startup and trim benches
   * - R6
     - With compression setting the amplitude, THD at I reaches 5.7 to 9.6%.
     - high
     - As R1: the clamp limits the amplitude and the OTA stays near linear.
     - thd row
   * - R7
     - Nine fresh ngspice starts per trim over 23 runs take most of CI.
     - medium
     - One ngspice session per trim (alterparam and reset keep the sample's
       mismatch). No planted fault sits on a sampled row.
     - CI log (wall time printed at the end of every run)
   * - R8
     - res_high_po's tc1 makes f drift by about 3.6% at -40 C after a 27 C
       trim.
     - medium
     - None kept. The drift bench (``aq/drift.py``) reads far more than the
       resistor alone: after a 27 C trim at tt, code 41 runs at 6.865 MHz at
       -40 C and 8.540 MHz at 85 C, 14.2% against the 3% of the stretch row.
       Both feeds of the compressed loop, the OTA tail and the adder's bias,
       rise with the constant-gm reference. A CTAT share in both met the row
       by hand (attempts 1 and 3), and with wider knees (attempt 4) left
       3.4% at ff_hot, but in the CI run of attempt 4 (commit 61e9ae2, which did not land)
       phase_err failed at ff_hot with 2.92 deg, so the bias is as before.
     - drift stretch row in every CI run; ``doc/attempts/drift_1`` to
       ``drift_4``; ``drift`` in the pending list
   * - C1
     - A mismatch sample that only rings down from the n1 preset reads a short
       t90 and a good phase, because the bench takes the tail of the ring-down
       as the final amplitude.
     - high
     - The startup bench and the trim fail a run unless both outputs end at
       150 mV or more with an envelope that changes by at most 2% over the
       final window. The trim reports no phase error for such a run.
     - startup bench (post script), trim bench, the settled() cases of the
       measurement tests
   * - C2
     - The drawn core is checked only leaf by leaf, so swapped straps between
       aq_ddta and aq_rc would pass every row.
     - high
     - aq_core is drawn whole by ``layout/core.tcl`` (aq_ddta, aq_rc and the
       straps) and has its own layout key and analog configuration with DRC,
       LVS and its start-up row; the macro's configuration takes aq_core from
       its extraction, so the trim and phase rows run on the drawn straps.
     - ``make drc lvs``; the planted fault ``tests/faults/swapped_straps.patch``
       (N1 and N2 straps swapped), which must fail LVS of aq_core in every
       sign-off run
   * - C3
     - A clamp at +-250 mV on n2 gives 138 mV at IOUT at ff_hot and 142 mV at
       QOUT at ss_cold after buffers of gain 0.9.
     - high
     - The clamp sits in aq_ota, fed from a copy of the tail current, with
       knees at about 0.38 to 0.39 of VCM (near +-385 mV at tt), so n2 swings
       about +-330 to 400 mV. The smaller output reads 197 mV at ss_cold and
       220 mV at ff_hot after trim in the CI run of commit c7f184e.
     - amplitude and function rows at all three corners
   * - D1
     - VCM from aq_bias carries about 30 nV/rtHz at 1 MHz (a 60 kOhm source
       filtered by 1.8 pF), and the oscillator sees it at Y2 and Y4.
     - medium
     - VCM now comes from a filtered divider (19 pF) through a native
       follower at about 110 uA (review finding A3).
     - the project's own row vcm_noise (at most 10 nV/rtHz): 6.05, 4.69 and
       7.54 nV/rtHz at tt, ss_cold and ff_hot on the vcm bench
   * - D2
     - VCM carries a 23 mV ripple at the oscillation frequency from the gate
       charge of the OTA's INN side into the VCM filter.
     - medium
     - Reduced to 3 to 7 mV by the follower; the 2 mV of the project's own
       row is not met after three recorded attempts (finding A3).
     - row vcm_ripple with its out_of_reach records, in the pending list
   * - D3
     - The adder's unity-feedback loop peaked by 11.5 to 29 dB.
     - high
     - Closed as finding A1.
     - rows adder_peaking and adder_peaking_reach of the aq_ddta
       configuration
   * - D4
     - The adder's gain from Y1 to W is -0.24 dB at tt and -1.27 dB at
       ff_hot on the adder bench.
     - medium
     - The two-stage adder now reads -0.003 to -0.008 dB on the extracted
       aq_ddta at every corner and supply and temperature extreme; its lag
       at 8 MHz (8 to 10.5 deg) is counted as growth (finding B1).
     - adder bench (dc_gain_db, lag_8mhz_deg); startup row at code 0
   * - D5
     - At the crossings, fast devices at -40 C with low R and C give
       irregular waveforms, and fast devices at 85 C and 1.62 V stop at
       code 127.
     - high
     - Partly closed as finding A2: with the adder stable and the OTA's new
       headroom, fast devices at -40 C with low R and C oscillate at every
       code, and fast devices at 85 C and 1.62 V oscillate at codes 64 and
       127 (277 mV at code 64), but code 0 there does not settle at 150 mV,
       and THD and the supply dependence of the amplitude remain
       (``make -j8 crossings`` on commit 26ba5a8).
     - reach rows with ``at``; ``make -j8 crossings``; pending list

2. Review of the first circuit
==============================

The first circuit was reviewed after its CI run: findings A1 to A6 come from
reading it and from runs at the crossings, B1 to B5 from a reviewer who worked
cases by hand. Each is listed below with what this project did about it.
Figures marked "extracted" come from the netlist that ``make pex`` extracts
from the drawn core with parallel units merged (``layout/merge.py``); the runs
are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The two-stage Miller adder peaked by 16 to 37 dB from Y1 to W (a few
       degrees of phase margin), and the block departs from the
       specification's six-transistor adder.
     - high
     - The departure stands for the reason in B1. The Miller capacitor grew
       from 10 to 25 um with a 14 um nulling resistor: 0.60, 0.03 and
       2.20 dB at tt, ss_cold and ff_hot on the extracted aq_ddta, and at
       most 2.20 dB over the twelve supply and temperature extremes (CI run
       of commit c1c31ae).
     - rows adder_peaking and adder_peaking_reach (``at`` 1.62/1.98 V,
       -40/85 C) in ``signoff/aq_ddta.toml``; adder bench in
       ``make crossings``
   * - A2
     - Inside the specified range the first circuit stopped at code 127 with
       fast devices at 85 C and 1.62 V, ran irregularly with fast devices at
       -40 C, and its noise exceeded the limit at two crossings.
     - high
     - The OTA got wide cascoded PMOS loads, a cascoded ON output and larger
       NMOS sinks; the DAC base is 32 units. Every code now oscillates at
       every extreme (164 mV at the least), but THD is 6.6 to 14.1% at the
       extremes and code 127 reaches only 7.04 MHz at ss_cold, -40 C, 1.98 V
       (CI run of commit 4c2f0c0), because the amplitude grows with the
       supply and the clamp clips n2. Not met.
     - the project's own rows reach_range_low, reach_range_high,
       reach_function and reach_thd (``at`` at every locked corner),
       noise_reach; ``make -j8 crossings`` (``doc/crossings.csv``); all in
       the pending list with their figures
   * - A3
     - VCM carried 23 mV of ripple at f0 and about 30 nV/rtHz at 1 MHz from a
       60 kOhm source.
     - medium
     - A filtered divider and a native follower at 110 uA in aq_bias. Noise
       met (6.05, 4.69, 7.54 nV/rtHz); ripple 5.88, 3.67, 8.88 mV with the
       extracted core (CI run of commit c1c31ae) against 2 mV after three
       recorded attempts (``doc/attempts``) (twelve follower units; 24 units
       latched at ss_cold, code 127; a push-pull follower met 1.65 mV but
       drew 175 uA at tt and up to 342 uA). The cause is the gate charge of
       the OTA's INN side, about 12 uA at f0 at code 127.
     - rows vcm_noise and vcm_ripple (with out_of_reach); vcm bench
   * - A4
     - Start-up and phase error were judged at typical only.
     - high
     - The lock was copied again: startup, phase_err and dac_monotonic draw
       20 samples at each of the three corners. The trim's search runs were
       shortened (B4) so that they fit in CI. In the CI run of commit
       c1c31ae phase_err holds at every sample (at most 1.72 deg) and the
       DAC stays monotonic (at least 0.57 LSB), but code 0 settles under
       150 mV in 6 of 60 start-up samples (5 at ss_cold), which stands in the
       pending list with the trade against range_high.
     - locked rows startup, phase_err, dac_monotonic in every CI run
   * - A5
     - Margins before extraction were thin.
     - medium
     - Rows are now judged on the extracted core. The README's table gives
       each figure with its source and margin; the range rows keep 3.3% and
       3.0% at ff_hot and ss_cold, under the 4% aimed at; noise and supply
       current are over their limits, not only their targets.
     - README results table
   * - A6
     - The model is partly circular: three of the five compared codes set
       its law.
     - medium
     - The law, cubic in the log of the tail current, goes through the
       harmonic balance of the blocks at codes 0, 20, 64 and 127
       (``aq/balance.py``, attempt 5 in ``doc/attempts``) and is compared
       with closed-loop runs at codes 5, 30, 45, 80, 100 and 122, which set
       nothing. By hand on the source of commit 63e33c3 the model lands
       within 0.28, 0.29 and 0.47% at tt, ss_cold and ff_hot. Four earlier attempts missed
       by 54, 32, 22.8 and 3.4%, because they left out the second to fifth
       harmonics, the DAC or the buffers. The start-up time t90 still comes
       from a closed-loop run at code 64.
     - model_match row; ``model_t90`` in the pending list; the short_dac_bit
       fault
   * - B1
     - A six-NMOS adder cannot hold W at the 1.0 V VCM at 1.62 V.
     - critical
     - Shown by one DC run (``benches/adder_ceiling.sp`` at ss_cold, 1.62 V,
       -40 C): W sits at 0.847 V with the NMOS bulks on VSS and 0.945 V in
       an isolated p-well, at most 0.904 and 0.979 V, under the 1.0 V VCM.
       The specified form therefore cannot work, and the two-stage adder is
       kept. One-stage forms with PMOS loads were tried: a tailed lvt pair
       runs out of current near 0.1 V and the oscillator latched at tt; a
       class-AB form was set aside once the two-stage form met the peaking
       row. The adder's gain (-0.004 dB) and lag (8 to 10.5 deg at 8 MHz)
       are in every oscillator run, and code 0 starts at every corner.
     - ``benches/adder_ceiling.sp``; adder bench; startup row (code 0 in
       each sample)
   * - B2
     - The OTA's cascodes, linearity and phase cannot all fit 1.62 V.
     - high
     - ON is cascoded (n1 lossless, I/Q phase); OP keeps one PMOS, since n2
       peaks near VCM + 0.4 V and leaves room for one saturated device at
       1.62 V, and its loss at n2 does not tilt the phase. The lead
       capacitor grew from 26 to 32 um (two halves) once extraction left I
       4.6 deg short of quadrature at tt; phase_err is at most 1.72 deg over
       the 60 samples (CI run of commit c1c31ae). THD at I is far over the limit (B2's
       compression is not the main term: the clamp clips n2 and the adder
       passes it to the OTA), see the thd row.
     - rows thd and phase_err at every corner (trim bench)
   * - B3
     - Extracted rows could run on the hand-written core.
     - high
     - No deck includes ``cells/aq_core.spice``; aq_core comes from the
       configuration alone. The trim and model commands exit non-zero when
       the aq_core they read holds no extracted element.
     - ``tests/test_trim.py`` (a schematic core is refused, an extracted one
       taken); trim_freq and phase_err on the extracted core
   * - B4
     - CI time: 63 trims at about 250 s.
     - high
     - Search runs of 8 us with a 5 to 8 us window, the 30 us final run kept.
       The extracted core is simulated with its parallel unit transistors
       merged into one device each (m and the kit's mult set to N), which
       gave the same frequency, phase and amplitudes at tt, code 64 as
       Magic's netlist in 15 s instead of about 120 s. The CI run of commit
       c1c31ae took 1986 s on 8 cores, every oscillator row on the extracted
       core; the run of commit 6eac35a, with the drift bench added, took
       2754 s, over the 40 minutes aimed at, and the cause of the extra time
       (mostly in the sampled trims) is not found yet.
     - the wall time printed at the end of every CI log
   * - B5
     - The frequency plan rested on f ~ I^0.5.
     - medium
     - 32-LSB base. On the extracted core f goes as C^-0.5 and R^-0.15, so
       the C units were re-centred from 9.4 to 8.6 um: code 0 at ff_hot
       7.26 MHz, code 127 at ss_cold 8.67 MHz, exponent 0.539 at tt (CI run
       of commit 4c2f0c0).
     - range rows; reach rows with ``at``; dac_base row

3. Findings while the model and the estimates were built
========================================================

The findings below came up while the model, the sweep, the phase-noise
estimate and the datasheet were built, from runs by hand at tt on the
extraction of commit b3f8d46 and from the CI run of commit 22b7f57.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The core built from its two extracted leaves, with ideal tails and no
       buffers, runs at 11.60 MHz at tt, code 127, 1.7% under the flat
       extracted core in the whole macro (11.80 MHz); at code 0 the two
       agree (5.237 and 5.239 MHz).
     - medium
     - The balance of attempt 5 feeds the tails from aq_bias and aq_dac and
       loads both buffers, and the leaves then run within 0.3% of the flat
       core (tt, codes 0 and 127).
     - ``doc/attempts/model_blocks_4.rst`` and ``model_blocks_5.rst``; the
       model bench
   * - E2
     - The extracted RC array holds 150 fF of wiring between N1 and N2, a
       coupling between the two integrator nodes that shifts the I/Q phase.
     - low
     - None needed so far: it is in every extracted run, and phase_err holds
       at 1.72 deg at most over the 60 samples.
     - phase_err row on the extracted core
   * - E3
     - Cut at n1 at its operating point, the loop is far from marginal: its
       gain first reaches 0 deg at 10.5 MHz with a magnitude of 0.64, and
       its quality factor is 0.59 (the two-integrator loop of the plan gives
       about 0.7), so the amplitude is held by heavy clamping.
     - medium
     - None in this issue: the same clamping is the cause of the thd row.
       The phase-noise estimate takes its Q from this cut and says so. Three
       attempts at a lower estimate (sinks at W/L 2, PMOS mirrors at four
       times the gate area, knees at 0.36 VCM) each slowed the loop and
       reached -94.1 dBc/Hz at best; none was kept.
     - pnoise bench (q_loop printed); thd row;
       ``doc/attempts/pnoise_1`` to ``pnoise_3``
   * - E4
     - CI on commit 22b7f57 took 2405 s, over the 40 minutes aimed at, with
       the model bench at nine codes and the phase-noise bench added; the
       model bench ended last, and alone in the planted-fault pass.
     - medium
     - The model bench runs its codes in three ngspice sessions of one
       thread each (93 s instead of 188 s at tt, same figures), and the
       planted-fault pass fell from 190 to 114 s. The CI run of commit
       61190ab still took 2531 s, and the run of commit 1dcb82b, with the
       same benches, 2065 s: the 63 trims of the trim bench take about 19
       minutes of the 8 cores, the model, phase-noise, drift and reach
       benches are scheduled after them, and the machine's speed varies by
       several minutes from run to run. The trim's search runs now take a
       largest step of 4 ns (final runs 2 ns), its second look searches a
       neighbour that the bisection passed by, and the drift bench runs its
       two check temperatures at once. The CI runs of commits 52526f4 and
       6f1a8f7 (an earlier session's, which did not land; their changes
       are in commit bc9cb05) took 2102 and 2259 s (arago_quad's spec check 1849 and
       2033 s). In the second, one trim took 113 s and one start-up sample
       67 s under the full load, about 15900 s of runs in all, so the margin
       to 40 minutes is a few minutes only. signoff starts the runs in
       the order of the rows, and listing the benches otherwise changed
       nothing. The CI run of commit 63e33c3, with the model's harmonic
       balance (90 to 135 runs a corner), took 5924 s on another
       machine, where one start-up sample took 150 to 195 s under the full
       load instead of 67 s and arago_quad's spec check 5139 s; how much of
       that is the balance was not separated. The 40 minutes asked for are
       not met there.
     - the wall time printed at the end of every CI log

4. Review of the drawn core
===========================

The second circuit, with its core drawn and extracted, was reviewed from its
CI run, its cells and the I and Q waveforms, and the plan was revised into a
third revision in which the OTA stays linear and an amplitude loop (aq_agc)
steers the adder's gain from n2. The findings and their state are listed
below. The third revision was begun in this issue at schematic level
(``doc/attempts/linear_core_1.rst`` to ``linear_core_3.rst``) and is not in
the product yet, so the findings F1 to H1 are still open on the drawn core.
H2 to H4 were found on the drawn core later.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The amplitude is held by the OTA running out of tail current and by
       the n2 clamp. At tt, code 42, I carries 10.3% second, 4.0% third and
       2.1% fourth harmonic and Q 14.8%, 9.4% and 5.2%; THD at I is 8.2 to
       11.3% after trim.
     - critical
     - Third revision: degenerated OTA slices that stay linear, and aq_agc
       steering the adder's a3 from n2. Open: attempt 1 held the amplitude at
       tt, code 40 on the schematic (THD at I 1.33% in its best state), and
       runs away, latches or settles too slowly at the other corners and
       codes.
     - thd and reach_thd rows; ``doc/attempts/linear_core_1.rst``
   * - F2
     - f follows the tail current and the amplitude, not gm: drift 14.2%,
       the law's exponent spreads 0.43 to 0.50 over the corners, and the
       model needs a five-harmonic balance.
     - high
     - The linear loop of the third revision, with f = sqrt(gm a1 G / C1 C2)
       / 2 pi. Open with F1. In attempt 1 the OTA's Gm follows the tail
       current with an exponent of 0.977 at tt (0.973 to 0.986 over the
       corners), so f would go as about I^0.49.
     - osc bench (law_exponent at each corner); drift stretch row
   * - F3
     - The supply current is 0.977 mA at tt (limit 0.9); the adder draws
       0.428 mA, the OTA 0.229 mA and its clamp 0.067 mA.
     - high
     - The clamp goes, and the adder with its steering pair is budgeted at
       0.22 to 0.30 mA. Open: attempt 1 draws 0.886 to 0.900 mA at tt, code
       40 on the schematic, with the adder at 0.29 to 0.30 mA and the OTA at
       0.29 mA.
     - idd row; the current by block in section 5
   * - F4
     - The DDTA's noise is 30.96, 27.20 and 33.57 nV/rtHz (limit 30), and a
       linear loop needs the OTA's gm to equal w^2 C1 C2 R.
     - high
     - C1 about 6 pF (gm about 0.3 mS) with a noise budget by device group.
       Open: attempt 1 reads 33.8 and 34.9 nV/rtHz at tt and ff_hot on its
       schematic, its OTA mirrors 21.1 and the adder's pairs 17.3 of that at
       tt.
     - noise and noise_reach rows; the breakdown in section 5
   * - F5
     - CI took 5924 s on a slower machine and 2521 s here, over the 40
       minutes asked for; the model bench ran up to six ngspice sessions in
       one signoff worker.
     - high
     - Each configuration's wall time is printed in the CI log. The landing
       CI after commit e52c54a passed 7200 s; KLU for the transients, an
       interpolating trim search and 4 ns start-up runs brought the CI run
       of commit 36059ed to 4732 s. The equation model waits for the third
       revision.
     - the CI log; pending row ci_time
   * - F6
     - The model is a fitted law in the log of the tail current through a
       harmonic balance, not the oscillator's equations.
     - medium
     - The equation model waits for the linear loop; it is written for
       attempt 1 and runs its block decks there.
     - model_match row
   * - F7
     - The drawn DDTA holds 4.66 pF of wiring in 0.076 mm2, W 718 fF and the
       mirror nodes 270 to 350 fF, because every net runs in a channel to a
       trunk.
     - medium
     - A compact redraw. Open: attempt 1's drawing matches in LVS and has
       no DRC error, but holds 5.83 pF (W 572 fF, the mirror gates 322 and
       435 fF) in 0.112 mm2.
     - aq_ddta.wiring_fF and area_um2; ``doc/attempts/linear_core_1.rst``
   * - G1
     - At enable the slow loop would let the first peaks reach 1.6 to 4
       times the reference and wind the integrator below k = 0.
     - high
     - Preset near half the settled k, a floor at k >= 0 and a fast attack.
       Open: the settled k spreads from about 0.01 at code 0 to 0.2 at code
       127, and attempt 1's first peak runs 37 to 564% over its final value
       in the cases run.
     - the project's own AGC rows (overshoot, settling, margin), with the
       third revision
   * - G2
     - A sum-of-squares detector lets the smaller output fall to 0.87 of
       the reference, 141 to 156 mV at the buffer.
     - high
     - aq_agc regulates the smaller of the two peaks. Attempt 1 holds 193
       and 195 mV at the core and 178 and 179 mV at the buffers at tt, code
       40.
     - amplitude, function and reach_function rows
   * - G3
     - n2 swings up to about 400 mV at code 127, and its trough (about 0.6 V)
       reaches the adder's input floor at ss_cold.
     - high
     - n2 budgeted from the formula; the adder sinks' margin kept as a row
       on the reach bench. Open: the first adder of attempt 1 had -5 mV of
       margin at ss_cold.
     - reach rows at code 127, with the third revision
   * - G4
     - The adder's noise budget of 13 nV/rtHz does not fit 0.22 mA.
     - medium
     - Noise and current trade about as noise squared times current; the
       adder of attempt 1 reads 21 to 24 nV/rtHz at 0.26 to 0.31 mA.
     - noise row
   * - G5
     - The mirrors' overdrive grows 1.7 times at code 127 with fast devices at
       85 C and puts the input devices in triode at the W peak at 1.62 V.
     - medium
     - Plain diode loads on the input pair, only the ON copy cascoded.
       Attempt 1's OTA keeps the input devices at +0.19 V, but the N-side
       mirror cascodes go to -0.09 to -0.17 V there.
     - reach rows; ``make crossings``
   * - H1
     - Found while attempt 1 was run: with a3 = 1 - k as the actuator, the k
       that nulls the growth follows the OTA's Gm, from about 0.01 at code 0
       to 0.2 at code 127 (about half of it from the adder's lag at 8 MHz),
       so no preset suits every code and the amplitude runs away at code
       127 before the loop acts (246 to 571 mV in attempt 1).
     - high
     - Proposed for the plan's next review, not adopted: leave a3 at 1 and
       steer the OTA's OP current instead, OP = (1 - k') gm W with ON
       untouched. Then f0^2 = a1 gm G / C1 C2 still, and the growth is
       nulled at k' = 1 - a1 / (1 + e) plus G / (wp C2) for an adder pole
       wp, the same at every code (worked by hand: 0.166 with no adder lag
       and 0.249 with a 72 MHz pole, at Gm 0.123, 0.30 and 0.68 mS alike),
       so the loop can start near its settled k' at every code.
     - ``doc/attempts/linear_core_1.rst`` to ``linear_core_3.rst``: in
       attempt 2 k' at a given AGC current lies within 0.09 over the three
       corners at codes 40 and 127, but in attempt 3 the k' that holds the
       envelope still runs from about 0.05 at tt code 0 to 0.5 or more at
       code 127; a port analysis of attempt 3 traces this to the swing (the
       small-signal k' is 0.20 to 0.26 at tt over the codes, most of it the
       adder's lag, the rest of the spread the OTA's lead capacitor)
   * - H2
     - After trim, I led Q by 86.30 deg at ff, low R and C, -40 C, 1.98 V.
     - high
     - The ON sink's P copy is cascoded near the P diode's drain voltage;
       plain, it carried 1.4 to 1.6 times the diode current.
     - reach_phase_err and phase_err rows
   * - H3
     - ``make trim CORNER=tt VDD=1.62`` trimmed at 1.62 C and 1.80 V.
     - medium
     - Temperature and supply reach ``sim/corners.tcl`` as named options.
     - ``tests/test_corners.py``
   * - H4
     - The trim's final run can read f before the adder's bias settles
       through its NMOS enable switch; one ss_cold sample trimmed 5.7% high.
     - high
     - None yet: the issue that found it changes documents only; the
       datasheet's trim section says so.
     - trim bench logs of the phase_err samples

5. Noise and supply current of the second circuit
=================================================

The figures below belong to the second circuit (commit 431fc27) and were taken
before any cell of the third revision changed, so that each budget line of the
new DDTA has a measured starting point. Both runs were made by hand with a
header from ``sim/corners.tcl``, the merged extraction of the drawn cells
(``make netlist layout pex``) and the schematic netlists of the other cells.

5.1 Noise of the DDTA
---------------------

The noise bench (``benches/noise.sp``) was run on the extracted aq_ddta at
code 42, open loop and fed by ``benches/core_feed.spice``, with its noise line
changed to ``noise v(ON,VCMC) VIN lin 1 1meg 1meg 1``. That form keeps every
device's share at 1 MHz, split into thermal and flicker parts. Each share was
referred to Y1 through the bench's gain (3.746 at tt, 3.990 at ff_hot), and the
shares of each group were added in power.

The extracted devices carry Magic's names, so they were sorted into groups by
the nets they touch. The schematic netlist, run the same way and grouped by
device name, gives every group to within 0.3 nV/rtHz of the extracted one
(totals 31.19 at tt and 33.73 at ff_hot), which confirms the mapping.

The table lists the input-referred noise at 1 MHz in nV/rtHz.

================================  ======  =======  =======  ======  =======  =======
Group                             tt      thermal  flicker  ff_hot  thermal  flicker
================================  ======  =======  =======  ======  =======  =======
OTA input slices                  12.66   12.62    0.98     14.54   14.51    0.95
OTA NMOS mirrors and sinks        16.32   16.16    2.28     17.75   17.56    2.59
OTA PMOS loads and copies         13.71   12.38    5.89     14.99   13.96    5.46
OTA clamp                         0.08    0.06     0.06     0.09    0.06     0.07
Adder pairs, degeneration, tails  16.03   15.31    4.77     16.96   16.48    4.00
Adder output stage and loads      9.25    8.62     3.36     9.36    8.90     2.89
VCM path                          0.07    0.07     0.00     0.07    0.07     0.00
Other                             1.10    0.53     0.97     1.16    0.60     0.99
Total                             30.96   29.71    8.70     33.58   32.63    7.92
================================  ======  =======  =======  ======  =======  =======

The total at tt agrees with the review's 30.94 nV/rtHz to 0.02, with the same
thermal and flicker totals. The thermal column includes the poly resistors and
the transistors' series resistances, and the channel noise of the transistors
alone is 28.37 nV/rtHz at tt and 31.32 at ff_hot. The VCM path is the 400 Ohm feed of the bench only, because Y3 sits on
the bench's noiseless copy of VCM. Other holds the enable and preset devices,
the VBN pass gate, the dummies and the bench's VBN device and DAC resistors.

The largest single devices at tt are listed below, with their schematic names.

=========  =================  ========================================  ==========
Extracted  Schematic          Role                                      nV/rtHz
=========  =================  ========================================  ==========
X65        Xota.XMM2          ON sink, W 16 L 1 x 2                     11.72
X126       Xota.XMM1          diode of the ON sink                      11.34
X88        Xota.XML1          P load                                    7.58
X3         Xota.XMS3          P copy feeding the ON sink                7.01
X169       Xadder.XM10        adder load                                6.61
X33        Xadder.XM9         adder load diode                          6.41
X0         Xota.XMS2          ON source                                 6.33
X276       Xadder.XR3         degeneration of pair B                    6.22
X298       Xadder.XR2         degeneration of pair A                    6.22
X34        Xota.XML2          N load                                    6.21
X8, X18    Xota.XMN6, XMP6    32-unit input slices                      5.92 5.90
X38, X66   Xota.XMN0, XMP0    28-unit base slices                       5.54 5.53
=========  =================  ========================================  ==========

The OTA's NMOS devices with its input slices make 20.7 nV/rtHz at tt and the
adder as a whole 18.5, so the ON sink path and the adder must both shrink for
the third revision to reach its budget.

5.2 Supply current by block
---------------------------

The macro was run at tt at code 41, where the trim lands, with the netlist of
``cells/aq_top.spice`` flattened into a scratch deck, the extracted aq_core and
the loads and drives of ``benches/osc.sp``. Every block was fed from the one
supply through its own zero-volt meter. EN rose at 1 us and each current is
the average from 10 to 18 us. The extracted core ran at 8.01 MHz there.

The extracted aq_core is flat, so its split into adder, OTA, clamp and preset
comes from a second run with the schematic aq_core, in which the same blocks
were given their own supply pins. The schematic core lacks the extracted
wiring and ran at 10.16 MHz.

The table gives the average supply current in uA.

================================  =========  =========
Block                             extracted  schematic
================================  =========  =========
aq_bias, reference and mirrors    35.2       35.2
aq_bias, VCM divider              8.8        8.8
aq_bias, VCM follower             108.9      108.9
aq_dac                            0.0        0.0
aq_core in all                    702.1      724.2
Adder                                        428.2
OTA without its clamp                        228.8
OTA clamp                                    67.1
Start preset and enable                      0.0
Buffer on I                       60.9       61.0
Buffer on Q                       60.7       60.7
Total                             976.5      998.7
================================  =========  =========

The total of the extracted run repeats the 0.977 mA of the review. The DAC
draws nothing from the supply itself, because its sinks are fed by IREF from
aq_bias and by the OTA's tails, so the 69 units of tail current at code 41 are
counted in the OTA's line.
