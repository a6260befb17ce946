adder bench: gains, output resistance, swing and stability of the adder
* ---------------------------------------------------------------------------
* adder.sp : adder gains, swing and closed-loop peaking of the drawn DDTA
* ---------------------------------------------------------------------------
*
* The adder's unity feedback is inside aq_adder, so its margin is read from
* the closed-loop response Y1 to W. A second-order loop peaks by 1.3 dB at
* 60 deg of phase margin and by 3 dB near 45 deg. W carries its real load: the
* OTA input of aq_ddta at code 42 and R into C2, here as their schematic
* values (R1 res_high_po 1.41 x 30 um about 6.9 kOhm, C2 20 units of
* 9.4 um about 3.6 pF). The DDTA is judged alone, so its bias, its DAC slices
* and VCM come from the bench through real impedances (core_feed).
*
* Gains are read as W - VCM. The 8 MHz figures split W into an open-circuit
* source (a1, a3, lag) and its output impedance Rs, measured with a test
* current at W. The OTA gates stay part of that source.

.param code=42 ten=-1u
.include core_feed.spice

* DDTA with Y1 and Y3 driven about VCM, OTA outputs into 10 kOhm
* The OTA outputs end on a buffered copy of VCM, so their current stays off
* VCM in the swing sweeps.
Ecopy vcmc 0    VCM  0  1
Vin1  y1   VCM  dc 0 ac 1
Vin3  y3   VCM  dc 0 ac 0
Xddta VDD 0 EN y1 VCM y3 VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] w op on aq_ddta
Ron   on   vcmc 10k
Rop   op   vcmc 10k

* R into C2, test current at W
Vsense w    w_rc 0
Rrc   w_rc n2   6.9k
Crc   n2   0    3.6p
Itest 0    w    dc 0 ac 0

.control
set num_threads=1

* ---- DC level with every input at VCM --------------------------------------
op
let w_dc_v      = v(w)
let w_offset_mv = (v(w) - v(VCM)) * 1e3
echo "w_dc_v = $&w_dc_v"
echo "w_offset_mv = $&w_offset_mv"


* ---- Y1 to W: curve and peaking --------------------------------------------
ac dec 40 100k 2g
let gain = db(v(w) - v(VCM))
let dc_gain = gain[0]
let peaking = vecmax(gain) - dc_gain
meas ac f3db when gain=dc_gain-3 fall=1
let f3db_mhz = f3db / 1e6
echo "dc_gain_db = $&dc_gain"
echo "peaking_db = $&peaking"
echo "f3db_mhz = $&f3db_mhz"

* ---- gains at 100 kHz and 8 MHz, loaded ------------------------------------
ac lin 3 100k 8meg
let out1     = v(w) - v(VCM)
let load1    = i(vsense)
let gain_y1  = mag(out1[0])
let loaded_8mhz = mag(out1[2])

alter vin1 acmag = 0
alter vin3 acmag = 1
ac lin 3 100k 8meg
let out3     = v(w) - v(VCM)
let load3    = i(vsense)
let gain_y3  = mag(out3[0])
let gain_y3_db   = db(gain_y3)
let mismatch_pct = (ac2.gain_y1 / gain_y3 - 1) * 100
echo "gain_y1 = $&ac2.gain_y1"
echo "gain_y3 = $&gain_y3"
echo "gain_y3_db = $&gain_y3_db"
echo "mismatch_pct = $&mismatch_pct"
echo "loaded_8mhz = $&ac2.loaded_8mhz"

* ---- output impedance and open-circuit gains at 8 MHz ----------------------
alter vin3 acmag = 0
alter itest acmag = 1
ac lin 3 100k 8meg
let zs   = (v(w) - v(VCM)) / (1 - i(vsense))
let zs8  = zs[2]
let rs_ohm = real(zs8)
let open1  = ac2.out1[2] + zs8 * ac2.load1[2]
let open3  = ac3.out3[2] + zs8 * ac3.load3[2]
let a1_8mhz = mag(open1)
let a3_8mhz = mag(open3)
let lag_8mhz_deg = -180 / pi * cph(open1)
let mismatch_8mhz_pct = (a1_8mhz / a3_8mhz - 1) * 100
echo "rs_ohm = $&rs_ohm"
echo "a1_8mhz = $&a1_8mhz"
echo "a3_8mhz = $&a3_8mhz"
echo "mismatch_8mhz_pct = $&mismatch_8mhz_pct"
echo "lag_8mhz_deg = $&lag_8mhz_deg"

* ---- swing: W over VCM +-0.35 V from Y1, then from Y3 ----------------------
* The lowest slope dW/dY over each sweep shows a device leaving saturation or
* a follower running out of headroom. The ends are read against VCM, so an
* ideal adder gives -350 and 350 mV.
dc vin1 -0.35 0.35 0.01
let wide1 = v(w) - v(VCM)
let slope1 = deriv(v(w))
let swing_y1_min = vecmin(slope1)
let last1 = length(wide1) - 1
let w_low_v  = v(w)[0]
let w_high_v = v(w)[last1]
let w_low_y1_mv  = wide1[0] * 1e3
let w_high_y1_mv = wide1[last1] * 1e3
echo "swing_y1_min = $&swing_y1_min"
echo "w_low_v = $&w_low_v"
echo "w_high_v = $&w_high_v"
echo "w_low_y1_mv = $&w_low_y1_mv"
echo "w_high_y1_mv = $&w_high_y1_mv"

dc vin3 -0.35 0.35 0.01
let wide3 = v(w) - v(VCM)
let slope3 = deriv(v(w))
let swing_y3_min = vecmin(slope3)
let last3 = length(wide3) - 1
let w_low_y3_mv  = wide3[0] * 1e3
let w_high_y3_mv = wide3[last3] * 1e3
echo "swing_y3_min = $&swing_y3_min"
echo "w_low_y3_mv = $&w_low_y3_mv"
echo "w_high_y3_mv = $&w_high_y3_mv"
.endc

.end
