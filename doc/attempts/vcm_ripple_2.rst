.. vcm_ripple_2.rst : second recorded attempt at the vcm_ripple row

VCM ripple, attempt 2: twice the follower
==========================================

Change: 24 follower units at L 0.5 um, for about twice the gm at the same
current density.

Run: vcm bench and the oscillator at ss_cold, code 127, schematic core.

Result: the shorter units no longer matched the replica in the divider, VCM
moved, and the macro latched at ss_cold, code 127. Not kept.
