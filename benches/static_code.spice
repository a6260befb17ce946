* ---------------------------------------------------------------------------
* static_code.spice : supply, enable and a static trim code
* ---------------------------------------------------------------------------
* Needs .param code. Nodes: vdd, en, c6 to c0.

.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* supply
Vdd   vdd  0  {vdd}

* enable high through 1 kOhm
Ren   vdd  en 1k

* code through 1 kOhm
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
