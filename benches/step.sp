step bench: adjacent code pairs switched in one running oscillator
* ---------------------------------------------------------------------------
* step.sp : adjacent code pairs in one run
* ---------------------------------------------------------------------------
*
* Code schedule (us):  0-14 code 0, then 5 us each for 1, 15, 16, 31, 32, 63,
* 64, 126 and 127. The post script reads the last 3.5 us of every segment.

.param ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice

* supply
Vdd   vdd  0  {vdd}

* enable through 1 kOhm, 1 ns edge
Ven   en_s 0  pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren   en_s en 1k

* code schedule through 1 kOhm
Vc6   c6_s 0  pwl(0 0 44u 0 44.001u {vdd})
Vc5   c5_s 0  pwl(0 0 34u 0 34.001u {vdd} 44u {vdd} 44.001u 0 49u 0 49.001u {vdd})
Vc4   c4_s 0  pwl(0 0 24u 0 24.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 44u {vdd} 44.001u 0 49u 0 49.001u {vdd})
Vc3   c3_s 0  pwl(0 0 19u 0 19.001u {vdd} 24u {vdd} 24.001u 0 29u 0 29.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 44u {vdd} 44.001u 0 49u 0 49.001u {vdd})
Vc2   c2_s 0  pwl(0 0 19u 0 19.001u {vdd} 24u {vdd} 24.001u 0 29u 0 29.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 44u {vdd} 44.001u 0 49u 0 49.001u {vdd})
Vc1   c1_s 0  pwl(0 0 19u 0 19.001u {vdd} 24u {vdd} 24.001u 0 29u 0 29.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 44u {vdd} 44.001u 0 49u 0 49.001u {vdd})
Vc0   c0_s 0  pwl(0 0 14u 0 14.001u {vdd} 24u {vdd} 24.001u 0 29u 0 29.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 44u {vdd} 44.001u 0 54u 0 54.001u {vdd})
Rc6   c6_s c6 1k
Rc5   c5_s c5 1k
Rc4   c4_s c4 1k
Rc3   c3_s c3 1k
Rc2   c2_s c2 1k
Rc1   c1_s c1 1k
Rc0   c0_s c0 1k

* macro
Xtop  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iout qout aq_top

* mixer inputs, LO bias 1.2 V, switch common mode 1.0 V
Vlo   vlo  0  1.2
Vmx   vmx  0  1.0
Xloadi iout vlo vmx 0 aq_mixer_load
Xloadq qout vlo vmx 0 aq_mixer_load

* KLU solves the transients: on the trim's final run at tt, code 40 it read
* the same figures as Sparse 1.3 to nine digits in three quarters of the time.
.options klu

.control
set num_threads=1
save v(iout) v(qout)
tran 1n 59u 0 2n
write step.raw v(iout) v(qout)
.endc

.end
