* ---------------------------------------------------------------------------
* top_harness.spice : supply, drives and loads around aq_top
* ---------------------------------------------------------------------------

.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* supply
Vdd   vdd  0  {vdd}

* enable through 1 kOhm, 1 ns edge
Ven   en_s 0  pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren   en_s en 1k

* static code through 1 kOhm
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

* macro
Xtop  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iout qout aq_top

* mixer inputs, LO bias 1.2 V, switch common mode 1.0 V
Vlo   vlo  0  1.2
Vmx   vmx  0  1.0
Xloadi iout vlo vmx 0 aq_mixer_load
Xloadq qout vlo vmx 0 aq_mixer_load
