.. linear_core_2.rst : second recorded attempt at the third revision

Third revision, attempt 2: the OTA's OP current steered in place of a3
======================================================================

Change: on top of attempt 1, the adder's steering pair is taken out, so
a3 = 1, and the OTA's OP output is steered instead, OP = (1 - k') gm W with ON
untouched (finding H1 of the review table). The OP sink takes (1 - k') of the
N copy and k' of a P copy made from the ON sink's diode through a new mirror
(XMSQ), split by two NMOS pairs in weak inversion (XMYA to XMYD) whose control
diodes set k' = AGC / (AGC + 4 uA) in principle. aq_agc now sources its
current into the pin, through a converter of two stacked weak-inversion
devices with a floor of 0.12 uA. aq_rc and the start hold are those of
attempt 1.

The change is kept as ``linear_core_2.patch`` beside this record, written by
``git diff`` against attempt 1 with the xschem files left out. It applies after
``linear_core_1.patch``, and ``make schematics netlist`` then rebuilds its
netlists.

Runs: by hand, on the schematic netlists, with the whole-macro scratch deck of
attempt 1 (10 us runs, EN at 1 us), and a DC bench of aq_ota alone for k'
(OP and ON held at 1.0 V, INP stepped by 5 mV, k' = 1 + dI_OP / dI_ON). No
layout, sign-off bench, mismatch sample or trim was run.

Result: the steering law does what the hand analysis says. k' at the same AGC
current is nearly the same at every corner and code (table below), and at
tt, code 40 the loop holds 222 mV at the core (205 mV at the buffers) with THD
at I 1.16%, I/Q 91.2 deg and 0.888 mA, though it had not settled within 5% by
the end of the run.

.. list-table::
   :header-rows: 1

   * - k' at AGC current
     - 0 uA
     - 2 uA
     - 4 uA
     - 8 uA
     - 16 uA
   * - tt, code 40
     - -0.029
     - 0.309
     - 0.433
     - 0.567
     - 0.699
   * - tt, code 127
     - -0.026
     - 0.321
     - 0.424
     - 0.535
     - 0.650
   * - ss_cold, code 40
     - -0.036
     - 0.325
     - 0.447
     - 0.580
     - 0.712
   * - ss_cold, code 127
     - -0.028
     - 0.347
     - 0.448
     - 0.557
     - 0.670
   * - ff_hot, code 40
     - -0.028
     - 0.288
     - 0.414
     - 0.553
     - 0.689
   * - ff_hot, code 127
     - -0.023
     - 0.261
     - 0.365
     - 0.485
     - 0.618

The whole macro does not yet work at the other corners and codes:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Result
   * - tt, 0 and ff_hot, 5
     - no start: the preset k' lies above the settled value
   * - tt, 127
     - bursts, then dies
   * - ss_cold, 0 and 40
     - 100 and 230 mV at the core, THD at I 5.3 and 17%, not settled
   * - ss_cold, 110 and 127
     - latched right after the hold opens (I at 0 V, n2 at 1.56 V)
   * - ff_hot, 40
     - 141 mV, THD at I 0.62%, not settled, first peak 190% high
   * - ff_hot, 127
     - 119 mV, the AGC bursting
   * - ff, 85 C, 1.62 V, 127
     - 151 mV, settled at 8.87 us, first peak 307% high, no latch

Cause of the miss: with a3 = 1 nothing but the loop limits the swing, and once
n1 overdrives the adder's Y1 pair or n2 falls under its input floor the
n2, W and OP path latches (ss_cold codes 110 and 127), and large states only
collapse at a k' of 0.45 to 0.55. The preset comes from aq_agc's floor, whose
current spreads about 20 times over the corners (0.07 uA at ss_cold, 0.54 at tt,
1.40 at ff_hot), so it is too low at ss_cold and too high at tt code 0 and
ff_hot code 5. The integrator works only between about 0.7 V (the error
amplifier's sink) and 1.0 V (the attack mirror's headroom) at 1.62 V, and
nothing settles within 5% by 8 us. A preset of k' set by a ratio of currents
(so that it tracks the settled k', which the law above makes possible), an integrator
with a full output range, and a limit on the first swing that keeps the adder
inside its input range are the changes left to try.
