.. vcm_ripple_3.rst : third recorded attempt at the vcm_ripple row

VCM ripple, attempt 3: push-pull follower
==========================================

Change: a push-pull (class-AB) follower in place of the native follower, so
that the INN gate charge is sourced and sunk by devices biased near their
peak gm.

Run: vcm bench at tt, ss_cold and ff_hot, code 127, schematic core.

Result: 1.65 mV at tt (met), but 175 uA at tt and 56 to 342 uA over the
corners, against the 0.12 mA budget of the VCM follower and a supply row that
is already over its limit. Not kept.

Analysis: meeting 2 mV with the kept follower needs about 6 mS, three times
its current, or a smaller INN gate charge, which means smaller OTA units and a
new frequency plan. The row stays unmet with its best figure.
