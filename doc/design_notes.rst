.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
arago-quad design notes
=======================

1. Failures and fixes
=====================

Each failure met while the first cut was designed is listed below with its
cause and the fix that was kept. The runs were hand-run ngspice decks at the
corner named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failure
     - Cause
     - Fix
   * - OTA unit drawn as one device with nf fingers stopped ngspice with
       "Vsat not positive"
     - a 0.5 um wide unit cut into fingers falls outside the model's bins
     - every slice is a number of whole W 0.5 um L 4 um units
   * - 8 uA offset between the OP and ON currents
     - mirror devices of different widths do not scale exactly in the kit
       model
     - every ratio in the OTA is built from identical units (0.8 uA left)
   * - OTA stuck in a DC state at ss_cold, code 127
     - longer or smaller PMOS mirror units left too little headroom at the
       full 159-unit tail
     - PMOS units kept at L 0.5 um
   * - Constant-gm device of W 8 um with 16 fingers did not match the OTA unit
     - narrow-width effect of the 0.5 um unit
     - the reference device is 16 copies of the unit itself
   * - Reference device in triode at 1.62 V
     - a plain pfet_01v8 mirror needed 1.34 V of source-gate voltage
     - pfet_01v8_lvt mirrors
   * - Start-up pull-up of L 20 um stopped ngspice at ss_cold
     - the kit model gives a negative Pclm at that length and temperature
     - L 8 um
   * - VCM settled too slowly after enable
     - two filter MIMs on a 60 kOhm source
     - one 30 x 30 um MIM
   * - Isolated-well lvt follower bottomed at 0.08 V at ss_cold
     - its gate-source drop left no trough for the 0.3 V needed by the mixer
     - bootstrapped native follower (nfet_03v3_nvt)
   * - Plain native follower gain of 0.87 to 0.88
     - drain-source conductance with the drain on VDD
     - a second native device holds the follower's drain at a fixed drop
   * - Production trim hung on its first command
     - a select() on the ngspice pipe missed lines already read into
       Python's buffer
     - a reader thread passes every line through a queue
   * - Whole macro at tt, code 64, gave 91 mV at QOUT and a frequency
       exponent of 0.39 between codes 0 and 127
     - the clamp devices conduct below their thresholds and the OTA unit
       pair is nearly fully steered at the W swing, so the amplitude is set
       by compression and losses rather than by the clamp
     - open: the function, amplitude and range rows stand in the pending list
       with their figures
   * - Code switched in a running oscillator did not take effect
     - in a hand test, a source changed with alter while a transient was
       stopped kept its old value after resume in ngspice 45
     - the trim restarts the transient at each code with alterparam and
       reset in one ngspice session, so each sample keeps its mismatch draw
       (about 20 s of simulation for each code at tt)
