adder bench: closed-loop response of the adder from Y1 to W
* ---------------------------------------------------------------------------
* adder.sp : adder stability from its closed-loop peaking
* ---------------------------------------------------------------------------
*
* The adder's unity feedback is inside aq_adder, so its margin is read from
* the closed-loop response Y1 to W. A second-order loop peaks by 1.3 dB at
* 60 deg of phase margin and by 3 dB near 45 deg. W carries its real load: the
* OTA input of aq_ddta at code 42 and R into C2 of aq_rc.

* supply and enable
Vdd   vdd  0    {vdd}
Ren   vdd  en   1k

* bias and DAC at code 42
Xbias vdd 0 en iref vbn vcm aq_bias
Rc6   c6   0    1k
Rc5   c5   vdd  1k
Rc4   c4   0    1k
Rc3   c3   vdd  1k
Rc2   c2   0    1k
Rc1   c1   vdd  1k
Rc0   c0   0    1k
Xdac  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iref t7 t6 t5 t4 t3 t2 t1 t0 aq_dac

* DDTA with Y1 driven about VCM, Y3 on VCM, OTA outputs into 10 kOhm
Vin   y1   vcm  dc 0 ac 1
Xddta vdd 0 en y1 vcm vcm vcm vbn t7 t6 t5 t4 t3 t2 t1 t0 w op on aq_ddta
Ron   on   vcm  10k
Rop   op   vcm  10k

* R into C2, C1 shorted
Xrc   0 0 n2 w aq_rc

.control
set num_threads=1
ac dec 40 100k 2g
let gain = db(v(w))
let dc_gain = gain[0]
let peaking = vecmax(gain) - dc_gain
meas ac f3db when gain=dc_gain-3 fall=1
let f3db_mhz = f3db / 1e6
echo "dc_gain_db = $&dc_gain"
echo "peaking_db = $&peaking"
echo "f3db_mhz = $&f3db_mhz"
.endc

.end
