* ---------------------------------------------------------------------------
* core_feed.spice : bench-fed bias of the drawn core
* ---------------------------------------------------------------------------
*
* Stands in for aq_bias and aq_dac around a drawn cell. Every DAC slice is a
* current sink of (base or 2^k) LSB with 1 MOhm beside it, switched on with EN
* as the DAC's drivers switch it. VBN is a 10 uA copy into the reference diode
* of aq_bias, and VCM comes from 1.0 V through the follower's 400 Ohm.

.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
.param lsb=1u base=32

* supply and enable
Vdd   VDD   0     {vdd}
Ven   en_s  0     pwl({ten-2n} 0 {ten} 0 {ten+1n} {vdd})
Ren   en_s  EN    1k

* VBN reference
Ivbn  VDD   VBN   pwl({ten-2n} 0 {ten} 0 {ten+100n} 10u)
XMvbn VBN   VBN   0  0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM
Vcm   vcm_s 0     1.0
Rcm   vcm_s VCM   400
Ccm   VCM   0     10p

* DAC slices
It0   IT[0] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {base*lsb})
It1   IT[1] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,0)*lsb})
It2   IT[2] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,1)*2*lsb})
It3   IT[3] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,2)*4*lsb})
It4   IT[4] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,3)*8*lsb})
It5   IT[5] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,4)*16*lsb})
It6   IT[6] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,5)*32*lsb})
It7   IT[7] 0     pwl({ten-2n} 0 {ten} 0 {ten+100n} {bit(code,6)*64*lsb})
Rt0   IT[0] 0     1meg
Rt1   IT[1] 0     1meg
Rt2   IT[2] 0     1meg
Rt3   IT[3] 0     1meg
Rt4   IT[4] 0     1meg
Rt5   IT[5] 0     1meg
Rt6   IT[6] 0     1meg
Rt7   IT[7] 0     1meg
