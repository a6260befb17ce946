.. model_blocks_4.rst : fourth recorded attempt at a model from block runs

Model from block runs, attempt 4: harmonic balance on two-port block runs
==========================================================================

Change: the extracted aq_ddta and aq_rc in the core's connection, tails fed
by the bench at the DAC's unit current of the corner, with n1 and n2 both
driven by sinusoids (so that neither side latches). For a given frequency, amplitude at n1, amplitude at n2
and the phase of n2, a 3 us transient run gives the fundamental currents of
the two sources. A Newton search over those four unknowns (five runs a step,
three to five steps) finds where both currents vanish, which is the
oscillation that the blocks predict.

Run: by hand at tt, ss_cold and ff_hot at 28 and 155 units (the tails of
codes 0 and 127) on the extraction of commit b3f8d46, scratch scripts not
kept. References: codes 0 and 127 of the CI run of commit 22b7f57 (the whole
macro, flat extracted core).

Result: tt 5.301 and 11.833 MHz against 5.239 and 11.800 (+1.2%, +0.3%);
ss_cold 3.655 and 8.951 against 3.647 and 8.655 (+0.2%, +3.4%); ff_hot 7.592
and 15.315 against 7.347 and 15.322 (+3.3%, -0.05%). The limit is 2%. The
amplitude at n1 came out 23% high at tt, code 0.

Cause of the miss: a sinusoidal n2 is not the clipped n2 of the loop (11% of
third harmonic at code 127), so the clamp's and the adder's fundamental
currents differ from the loop's. Part of the error is also outside the
leaves: the core built from the two leaves with ideal tails runs at 11.60 MHz
at tt, code 127, 1.7% under the flat extracted core with the DAC and the
buffers (11.80 MHz), so a model from the leaves' ports alone starts with that
much. The search also needs about 20 transient runs for each tail, which the
CI time does not leave.
