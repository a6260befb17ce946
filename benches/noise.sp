arago-quad noise bench
* ------------------------------------------------------------
* noise.sp : DDTA input-referred noise at code 42
* ------------------------------------------------------------
* The DDTA runs open loop with Y1 driven through the AC source from a buffered copy of
* VCM, Y3 held on that copy, and ON and OP ending in noiseless 10 kOhm loads to it.
* ON is read against the copy, so the figure is the DDTA's own noise. Its bias comes
* from the bench, because the drawn DDTA is judged alone.

.param code=42 ten=-1u
.include core_feed.spice

* open-loop DDTA
* The copy keeps the clamp and load currents off VCM, which takes gates only.
ECOPY VCMC  0     VCM  0  1
VIN   Y1    VCMC  DC 0 AC 1
Xddta VDD 0 EN Y1 VCM VCMC VCM VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] W OP ON aq_ddta
RON   ON    VCMC  10k  noisy=0
ROP   OP    VCMC  10k  noisy=0

.control
set num_threads=1
noise v(ON,VCMC) VIN lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv

* density curve for the datasheet, after the judged point
* The sweep leaves its integrated plot current, so the spectrum is the one before.
noise v(ON,VCMC) VIN dec 10 10k 100meg
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc

.end
