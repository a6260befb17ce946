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
     - low
     - None now. The drift row is a stretch row and its bench is not built
       yet.
     - drift (pending)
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
     - Not built yet. When the core is drawn, aq_core gets its own layout key
       and analog configuration with DRC, LVS and the trim and phase rows on
       its extracted netlist.
     - pending list (drawn aq_ddta, aq_rc and aq_core)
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
     - Open. A larger local VCM capacitor (10.8 pF) was tried and slowed
       start-up to 4.9 us and latched at ss_cold, code 127. The noise row
       reads the DDTA against its VCM, so this noise is not in that figure.
     - noise bench comment; phase-noise bench not built yet (pending)
   * - D2
     - VCM carries a 23 mV ripple at the oscillation frequency from the gate
       charge of the OTA's INN side into the VCM filter.
     - medium
     - Open. A stiffer VCM (buffer or larger capacitor) changes the loop's
       margin and must be checked at ss_cold, code 127.
     - osc and trim benches at every corner (the ripple is inside their
       figures)
   * - D3
     - The adder's unity-feedback loop peaked by 11.5 dB near 110 MHz at tt
       and 15 dB at ff_hot with the first Miller capacitor (8 x 8 um), and by
       29 dB at tt once the noise work widened its input pairs: a phase margin
       of a few degrees, so a larger load could make it oscillate.
     - high
     - Open. W carries the OTA's input gates (about 2 pF) and R, so the
       output pole of the adder sits near 100 MHz at 150 uA, while the Miller
       loop's unity-gain frequency is several hundred MHz. A Miller capacitor
       that gives 45 deg (26 um or more) slows the adder at 8 MHz and moves
       the oscillator far off (design notes). Options are a buffer in front of
       the OTA, a faster output stage within the current budget, or smaller
       OTA units.
     - adder bench and the project's own row adder_peaking (at most 3 dB),
       in the pending list with its figures
   * - D4
     - The adder's gain from Y1 to W is -0.24 dB at tt and -1.27 dB at
       ff_hot on the adder bench, against a budget of 1%, which eats start
       margin at code 0.
     - medium
     - Open. The 30% capacitor excess of aq_rc still starts code 0 at every
       corner and on every mismatch sample of the CI runs.
     - adder bench (dc_gain_db is printed), startup row at code 0, range row
   * - D5
     - At the crossings, fast devices at -40 C with low R and C give
       irregular waveforms at codes 64 and 127, and fast devices at 85 C and
       1.62 V fall to 95 mV at code 64 and stop at code 127.
     - high
     - Open. The first is likely the adder's ringing (D3); the second is the
       headroom of the adder and OTA at the largest tail currents.
     - make crossings (doc/crossings.csv, run once outside CI), pending list
