osc bench: whole oscillator at code 64, enable at 1 us
* ---------------------------------------------------------------------------
* osc.sp : whole oscillator at code 64
* ---------------------------------------------------------------------------

.param code=64 ten=1u
.include ../cells/aq_core.spice
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

.control
set num_threads=1
save v(iout) v(qout) i(vdd)
tran 1n 24u 0 2n
write osc.raw v(iout) v(qout) i(vdd)
.endc

.end
