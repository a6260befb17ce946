osc bench: whole oscillator at code 64, then frequency against tail current
* ---------------------------------------------------------------------------
* osc.sp : whole oscillator, and its frequency law
* ---------------------------------------------------------------------------
*
* The two halves of aq_top are placed here with the same wire loads and a
* zero-volt source in each DAC line, which reads the tail current of its
* slice. Code 64 gives the function figures, codes 0, 42 and 127 the law.

.param code=64 ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* supply
Vdd   vdd  0  {vdd}

* enable and code through 1 kOhm
Ven   en_s 0  pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren   en_s en 1k
Vc6   c6_s 0  {vdd*bit(code,6)}
Vc5   c5_s 0  {vdd*bit(code,5)}
Vc4   c4_s 0  {vdd*bit(code,4)}
Vc3   c3_s 0  {vdd*bit(code,3)}
Vc2   c2_s 0  {vdd*bit(code,2)}
Vc1   c1_s 0  {vdd*bit(code,1)}
Vc0   c0_s 0  {vdd*bit(code,0)}
Rc6   c6_s c6 1k
Rc5   c5_s c5 1k
Rc4   c4_s c4 1k
Rc3   c3_s c3 1k
Rc2   c2_s c2 1k
Rc1   c1_s c1 1k
Rc0   c0_s c0 1k

* macro halves
Xcontrol vdd 0 en c6 c5 c4 c3 c2 c1 c0 vbn vcm d7 d6 d5 d4 d3 d2 d1 d0 aq_control
Xsignal  vdd 0 en vbn vcm t7 t6 t5 t4 t3 t2 t1 t0 iout qout aq_signal

* tail current meters, core to DAC
Vt7   t7 d7 0
Vt6   t6 d6 0
Vt5   t5 d5 0
Vt4   t4 d4 0
Vt3   t3 d3 0
Vt2   t2 d2 0
Vt1   t1 d1 0
Vt0   t0 d0 0

* wire loads of aq_top
Cw_t7 t7  0 20f
Cw_t6 t6  0 20f
Cw_t5 t5  0 20f
Cw_t4 t4  0 20f
Cw_t3 t3  0 20f
Cw_t2 t2  0 20f
Cw_t1 t1  0 20f
Cw_t0 t0  0 20f
Cw_vc vcm 0 40f
Cw_vb vbn 0 40f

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
save v(iout) v(qout) i(vdd) i(vt7) i(vt6) i(vt5) i(vt4) i(vt3) i(vt2) i(vt1) i(vt0)
tran 1n 24u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write osc.raw v(iout) v(qout) i(vdd) itail

alterparam code=0
reset
tran 1n 24u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law0.raw v(iout) v(qout) itail

alterparam code=42
reset
tran 1n 24u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law42.raw v(iout) v(qout) itail

alterparam code=127
reset
tran 1n 24u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law127.raw v(iout) v(qout) itail
.endc

.end
