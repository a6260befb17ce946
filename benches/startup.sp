startup bench: enable edge to settled amplitude at code 64
* ---------------------------------------------------------------------------
* startup.sp : start-up envelope after enable
* ---------------------------------------------------------------------------

.param code=64 ten=1u
.include ../cells/aq_core.spice
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

.control
set num_threads=1
save v(iout) v(qout)
tran 1n 30u 0 2n
write startup.raw v(iout) v(qout)
.endc

.end
