startup bench: enable edge to settled amplitude at codes 64 and 0
* ---------------------------------------------------------------------------
* startup.sp : start-up envelope after enable
* ---------------------------------------------------------------------------

.param code=64 ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

.control
set num_threads=1
save v(iout) v(qout)
tran 1n 20u 0 2n
write startup64.raw v(iout) v(qout)

* code 0 has the least gm and the least start margin
alterparam code=0
reset
tran 1n 20u 0 2n
write startup0.raw v(iout) v(qout)
.endc

.end
