startup bench: enable edge to settled amplitude at codes 64 and 0
* ---------------------------------------------------------------------------
* startup.sp : start-up envelope after enable
* ---------------------------------------------------------------------------

.param code=64 ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

* KLU solves the transients: on the trim's final run at tt, code 40 it read
* the same figures as Sparse 1.3 to nine digits in three quarters of the time.
.options klu

* The envelope needs no finer step than 4 ns: at ss_cold, mismatch sample 1,
* t90 read 2.37943 us against 2.37883 us at 2 ns, in 65 s against 99 s.
.control
set num_threads=1
save v(iout) v(qout)
tran 1n 20u 0 4n
write startup64.raw v(iout) v(qout)

* code 0 has the least gm and the least start margin
alterparam code=0
reset
tran 1n 20u 0 4n
write startup0.raw v(iout) v(qout)
.endc

.end
