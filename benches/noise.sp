arago-quad noise bench
* ------------------------------------------------------------
* noise.sp : DDTA input-referred noise at code 42
* ------------------------------------------------------------
* The DDTA runs open loop with Y1 driven through the AC source from a buffered copy of
* VCM, Y3 held on that copy, and ON and OP ending in noiseless 10 kOhm loads to it.
* ON is read against the copy, so the figure is the DDTA's own noise. Read against
* ground it also holds the VCM noise of aq_bias, about 30 nV/rtHz at 1 MHz, which
* the oscillator sees at Y2 and Y4 and which is listed in the design review.

* supply and enable
VDD   VDD   0     {vdd}
REN   VDD   EN    1k

* bias and DAC at code 42
Xbias VDD 0 EN IREF VBN VCM aq_bias
RC6   CODE[6]  0    1k
RC5   CODE[5]  VDD  1k
RC4   CODE[4]  0    1k
RC3   CODE[3]  VDD  1k
RC2   CODE[2]  0    1k
RC1   CODE[1]  VDD  1k
RC0   CODE[0]  0    1k
Xdac VDD 0 EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] IREF IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0] aq_dac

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
.endc

.end
