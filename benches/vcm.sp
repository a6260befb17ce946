vcm bench: VCM ripple in the running oscillator and VCM noise at 1 MHz
* ---------------------------------------------------------------------------
* vcm.sp : VCM ripple at code 127 and noise at 1 MHz
* ---------------------------------------------------------------------------

.param code=127 ten=1u
.include ../cells/aq_top.spice
.include mixer_load.spice
.include top_harness.spice

* ---------------------------------------------------------------------------
* noise copy: aq_bias with the core's VCM input as its load
* ---------------------------------------------------------------------------
* The copy's DAC runs at code 127 like the macro, and its core sits at its
* operating point.
Vsupply_copy  vdd_copy   0         DC {vdd} AC 1
Renable_copy  vdd_copy   en_copy   1k
Rcode_copy    vdd_copy   code_copy 1k

Xbias_copy vdd_copy 0 en_copy iref_copy vbn_copy vcm_copy aq_bias
Xdac_copy  vdd_copy 0 en_copy code_copy code_copy code_copy code_copy code_copy code_copy code_copy
+          iref_copy it7 it6 it5 it4 it3 it2 it1 it0 aq_dac
Xcore_copy vdd_copy 0 en_copy vcm_copy vbn_copy it7 it6 it5 it4 it3 it2 it1 it0 i_copy q_copy aq_core
Cwire_copy vcm_copy 0 40f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* noise at 1 MHz
* ---------------------------------------------------------------------------
* The macro's enable is still low at the operating point, so only the copy
* is biased. A copy stuck at zero current would read as quiet, so its level
* is checked before the figure is printed. Only the follower holds VCM up
* against its 10 kOhm sink, so 0.5 V means at least 50 uA in the follower.
op
let vcm_copy_level = v(vcm_copy)
let copy_supply_ua = -1e6 * i(vsupply_copy)
echo "noise copy: VCM $&vcm_copy_level V, supply $&copy_supply_ua uA"
set copy_level = "$&vcm_copy_level"
noise v(vcm_copy) vsupply_copy lin 1 1meg 1meg 1
let noise_1mhz_nv = onoise_spectrum * 1e9
if $copy_level < 0.5
  echo "noise copy is off, noise_1mhz_nv not printed"
else
  echo "noise_1mhz_nv = $&noise_1mhz_nv"
end
setplot const

* ---------------------------------------------------------------------------
* ripple at code 127
* ---------------------------------------------------------------------------
* The copy is switched off for the transient. The f0 component of VCM is
* taken over 30 whole cycles of IOUT from 6 us, so the slow settling of VCM
* does not count as ripple.
alter vsupply_copy dc = 0
save v(xtop.vcm) v(iout)
* KLU for the transient, which is faster; here the ripple at tt moved from
* 6.894 mV under Sparse 1.3 to 6.890 mV (CI runs of commits e52c54a and
* 36059ed). The noise run above keeps Sparse, which KLU breaks
option klu
tran 1n 10.5u 0 2n
meas tran iout_mid avg v(iout) from=6u to=10u
meas tran cycle_start when v(iout)=iout_mid rise=1 td=6u
meas tran cycle_end when v(iout)=iout_mid rise=31 td=6u
meas tran vcm_v avg v(xtop.vcm) from=cycle_start to=cycle_end
let period = (cycle_end - cycle_start) / 30
let phase = 2 * pi * (time - cycle_start) / period
let vcm_cos = v(xtop.vcm) * cos(phase)
let vcm_sin = v(xtop.vcm) * sin(phase)
meas tran cos_sum integ vcm_cos from=cycle_start to=cycle_end
meas tran sin_sum integ vcm_sin from=cycle_start to=cycle_end
let span = cycle_end - cycle_start
let ripple_mv = 2e3 * sqrt(cos_sum^2 + sin_sum^2) / span
let f0_mhz = 1e-6 / period
echo "running macro: f0 $&f0_mhz MHz, VCM $&vcm_v V"
echo "ripple_mv = $&ripple_mv"
.endc

.end
