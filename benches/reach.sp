reach bench: whole oscillator at codes 0, 64 and 127 over the specified range
* ---------------------------------------------------------------------------
* reach.sp : frequency span, amplitude and distortion at the code extremes
* ---------------------------------------------------------------------------
*
* The project's own rows run this bench at each locked corner and at every
* combination of 1.62 and 1.98 V with -40 and 85 C, the range in which the
* specification holds. Fast devices at 85 C and 1.62 V (the least headroom at
* the largest tail) and fast devices at -40 C (the adder's ringing) were the
* failing cases of the first circuit. Code 0 has the least gm, code 127 the
* largest tail current, code 64 the untrimmed middle.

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
write reach0.raw v(iout) v(qout)

alterparam code=64
reset
tran 1n 24u 0 2n
write reach64.raw v(iout) v(qout)

alterparam code=127
reset
tran 1n 24u 0 2n
write reach127.raw v(iout) v(qout)
.endc

.end
