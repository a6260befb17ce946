.. model_blocks_5.rst : fifth recorded attempt at a model from block runs

Model from block runs, attempt 5: harmonic balance to the fifth harmonic
========================================================================

Change: attempt 4's harmonic balance with three changes. The tails are fed
by aq_bias and aq_dac at the code's static inputs instead of ideal sources,
both buffers drive their mixer loads, and the held nodes carry harmonics 2
to 5 besides DC and the fundamental (22 unknowns: f, both DC levels, the n1
fundamental as the phase reference, the n2 fundamental and four harmonics at
each node). Each run settles for 1.5 us and sums two whole periods. The
fundamental currents are taken per volt of n1, because otherwise Newton
found the quiet point. The solver holds f and the n1 swing while the other
unknowns settle, then runs Newton on all of them with Broyden updates, and
the codes are taken as a chain (0, 20, 64, 127) that keeps the Jacobian.

Run: by hand at tt, ss_cold and ff_hot on the extraction of commit 62541fc,
with scratch scripts that were not kept. The references are the closed-loop
runs of the model bench (``python3 -m aq.model``) of the same source.

Result: the balance lands within 0.44% of the whole macro at codes 0, 20,
64 and 127 at the three corners, as the table gives. A cubic law in the log
of the tail current through the four balances lands within 0.30, 0.37 and
0.50% of the transistors at codes 5, 30, 45, 80, 100 and 122 at tt, ss_cold
and ff_hot (computed in Python, not yet in Icarus). One corner took 430 to
590 CPU-s over about 120 runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 20
     - Code 64
     - Code 127
   * - tt
     - +0.44%
     - +0.38%
     - +0.22%
     - +0.18%
   * - ss_cold
     - +0.09%
     - +0.15%
     - -0.04%
     - -0.30%
   * - ff_hot
     - +0.16%
     - +0.15%
     - +0.15%
     - +0.14%

The second harmonic is what attempt 4 lacked. With the third harmonic alone
the balance at tt, code 0 landed at 5.512 MHz (+5.3%), with 6.6 and 12 uA of
second-harmonic current left at n1 and n2, where n1 carries 5 to 15% of
second harmonic in the loop. Harmonics 4 and 5 take off another 0.3 to 1.0%.
Dropping n1's fourth and fifth harmonics moved ff_hot, code 64 to +2.5%, and
a 0.5 us settle read ss_cold, code 64 0.37% low, since the bench has a slow
state there. With the DAC and the buffers in the bench, the leaves alone run
within 0.3% of the flat core, so attempt 4's 1.7% gap came from the ideal
tails and the missing loads.

This attempt met the limit, and the model bench was rebuilt on it
(``aq/balance.py``). With the bench's own solver, a 4 ns largest step held
to 32 points a period, the model bench (``python3 -m aq.model``) on the
source of commit 63e33c3 gave 0.28, 0.29 and 0.47% at tt, ss_cold and
ff_hot, in 90 to 135 balance runs a corner.
