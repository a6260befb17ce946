.. drift_4.rst : fourth recorded attempt at the drift row

Drift, attempt 4: CTAT share with clamp knees at 0.33 VCM
=========================================================

Change: the bias of attempt 1 (IREF and VBN mixed with a CTAT share), and the
n2 clamp knees moved from 0.30 to 0.33 VCM (XRL1 and XRL2 of aq_ota at L
27.9 um, XRL3 at 56.6 um, so the ladder current is unchanged). Attempt 1 had
put code 0 under 150 mV at I in 11 of 20 start-up samples at ss_cold, and the
range at code 127 at ss_cold (10.6 MHz with attempt 1) left room for the
larger swing that the wider knees give. The drawn core was redrawn by
``layout/core.tcl``, and DRC and LVS of aq_ddta and aq_core passed.

Run: by hand on the source of commit 61e9ae2 (made in an earlier session
whose commits did not land, so it is not in the history), extracted core, aq_bias,
aq_dac and aq_buf from their schematics: ``python3 -m aq.drift`` and
``python3 -m aq.trim`` at tt, ss_cold and ff_hot, ``signoff sim
signoff/arago_quad.toml`` with range (ss_cold, ff_hot) and startup (tt and
ss_cold, 20 samples each). Then the CI run of commit 61e9ae2 (``.ci/run`` on a
clean clone), whose sign-off check took 2347 s and which was stopped in its
planted-fault pass once the spec check had failed.

Result: by hand the drift is 1.03, 2.10 and 3.51% at tt, ss_cold and ff_hot
(codes 44, 72 and 20), range 4.12 and 10.28 MHz at ss_cold and 6.65 and
13.46 MHz at ff_hot, and code 0 settles under 150 mV in 2 of 20 start-up
samples at ss_cold and none of 20 at tt. The CI run gives the figures below
beside those of the CI run of commit 61190ab.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 4 (CI, commit 61e9ae2)
     - CI, commit 61190ab
   * - drift (stretch, %)
     - 1.02 to 3.39 (ff_hot)
     - 13.2 to 15.4
   * - phase_err (deg, 20 samples a corner)
     - 2.92 at ff_hot, 4 samples over 2
     - 1.72 at tt
   * - startup (samples with no value)
     - 2 of 60, both at ss_cold
     - 6 of 60
   * - thd (%)
     - 12.05, 7.65 and 14.34
     - 11.31, 8.21 and 9.73
   * - idd at tt (mA)
     - 1.007
     - 0.977
   * - phase_noise (stretch, estimate, dBc/Hz)
     - -95.2 to -92.3
     - -93.9 to -91.6
   * - reach runs with no value
     - 1 of 12
     - 3 of 12

Cause of the miss: the locked phase_err row fails at ff_hot. With the flat
tail the 85 C trim lands near code 16 instead of 6 (10 to 29 over the
samples), where the phase error of the nominal run is 1.2 deg against 0.37
deg at code 6 in the CI run of commit 61190ab, and the mismatch spread carries four samples over 2 deg.
Attempt 1 alone gave 1.11 deg at ff_hot nominal, so the knees add little,
and the cost comes with the trimmed code that the flat tail moves. The
change was not kept (the bias and the knees stay as in commit a7c036e), and
the drift row stays open.
