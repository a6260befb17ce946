law bench: frequency against tail current at codes 0, 42 and 127
* ---------------------------------------------------------------------------
* law.sp : frequency against tail current
* ---------------------------------------------------------------------------
*
* The blocks of aq_top are placed here one by one, so that a zero-volt source
* can sit in each IT line and read the tail current of its slice.

.param code=0 ten=1u
.include ../cells/aq_core.spice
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

* blocks of aq_top
Xbias vdd 0 en iref vbn vcm aq_bias
Xdac  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iref d7 d6 d5 d4 d3 d2 d1 d0 aq_dac
Xcore vdd 0 en vcm vbn t7 t6 t5 t4 t3 t2 t1 t0 i q aq_core
Xbufi vdd 0 i vbn iout aq_buf
Xbufq vdd 0 q vbn qout aq_buf

* tail current meters, core to DAC
Vt7   t7 d7 0
Vt6   t6 d6 0
Vt5   t5 d5 0
Vt4   t4 d4 0
Vt3   t3 d3 0
Vt2   t2 d2 0
Vt1   t1 d1 0
Vt0   t0 d0 0

* wire loads as in aq_top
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
Cw_io iout 0 10f
Cw_qo qout 0 10f

* mixer inputs
Vlo   vlo  0  1.2
Vmx   vmx  0  1.0
Xloadi iout vlo vmx 0 aq_mixer_load
Xloadq qout vlo vmx 0 aq_mixer_load

.control
set num_threads=1
save v(iout) v(qout) i(vt7) i(vt6) i(vt5) i(vt4) i(vt3) i(vt2) i(vt1) i(vt0)
tran 1n 20u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law0.raw v(iout) v(qout) itail

alterparam code=42
reset
tran 1n 20u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law42.raw v(iout) v(qout) itail

alterparam code=127
reset
tran 1n 20u 0 2n
let itail = i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0)
write law127.raw v(iout) v(qout) itail
.endc

.end
