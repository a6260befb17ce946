.. vcm_ripple_1.rst : first recorded attempt at the vcm_ripple row

VCM ripple, attempt 1: follower of twelve native units
=======================================================

Change: VCM from a divider filtered by 19 pF, buffered by a follower of twelve
nfet_03v3_nvt units (W 16 um, L 0.8 um) at about 110 uA, with a native
replica in the divider so that the follower's drop cancels.

Run: vcm bench (``benches/vcm.sp``) at tt, ss_cold and ff_hot, code 127.

Result: 5.09, 3.12 and 6.79 mV at f0 (limit 2 mV) with the schematic core;
5.89, 3.67 and 8.89 mV with the extracted core in the CI run of commit
d35ecb5. Noise 6.05, 4.69 and 7.54 nV/rtHz (met). This is the form kept.

Cause of the miss: the OTA's INN side draws about 12 uA of gate charge at f0
at code 127, and the follower's output conductance of about 2.5 mS turns it
into millivolts.
