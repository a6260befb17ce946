range bench: whole oscillator at codes 0 and 127 before trim
* ---------------------------------------------------------------------------
* range.sp : untrimmed frequency at the code extremes
* ---------------------------------------------------------------------------

.param code=0 ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

* KLU solves the transients: on the trim's final run at tt, code 40 it read
* the same figures as Sparse 1.3 to nine digits in three quarters of the time.
.options klu

.control
set num_threads=1
save v(iout) v(qout)
tran 1n 24u 0 2n
write range0.raw v(iout) v(qout)

alterparam code=127
reset
tran 1n 24u 0 2n
write range127.raw v(iout) v(qout)
.endc

.end
