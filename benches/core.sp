core bench: start-up of the drawn core alone at codes 64 and 0
* ---------------------------------------------------------------------------
* core.sp : start-up envelope of aq_core, bench-fed
* ---------------------------------------------------------------------------

.param code=64 ten=1u
.include core_feed.spice

Xcore VDD 0 EN VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] I Q aq_core

* buffer gates and wire
Ci    I     0     60f
Cq    Q     0     60f

.control
set num_threads=1
save v(i) v(q)
tran 1n 20u 0 2n
write core64.raw v(i) v(q)

* code 0 has the least gm and the least start margin
alterparam code=0
reset
tran 1n 20u 0 2n
write core0.raw v(i) v(q)
.endc

.end
