aq_dac static transfer over all 128 codes
* ------------------------------------------------------------
* dac.sp : trim DAC static transfer over all 128 codes
* ------------------------------------------------------------

* ------------------------------------------------------------
* supply, enable and reference
* ------------------------------------------------------------
* An ideal 8 uA reference isolates the DAC's own matching, because the
* bias current scales every code alike and cancels from the step in LSB.
Vsupply   vdd      0     {vdd}
Venable   en_drive 0     {vdd}
Renable   en_drive en    1k
Ireference vdd     iref  8u

* ------------------------------------------------------------
* code inputs
* ------------------------------------------------------------
Vcode0    code_drive0 0  0
Vcode1    code_drive1 0  0
Vcode2    code_drive2 0  0
Vcode3    code_drive3 0  0
Vcode4    code_drive4 0  0
Vcode5    code_drive5 0  0
Vcode6    code_drive6 0  0
Rcode0    code_drive0 code0  1k
Rcode1    code_drive1 code1  1k
Rcode2    code_drive2 code2  1k
Rcode3    code_drive3 code3  1k
Rcode4    code_drive4 code4  1k
Rcode5    code_drive5 code5  1k
Rcode6    code_drive6 code6  1k

* ------------------------------------------------------------
* DAC and slice loads
* ------------------------------------------------------------
Xdac vdd 0 en code6 code5 code4 code3 code2 code1 code0 iref it7 it6 it5 it4 it3 it2 it1 it0 aq_dac

* The loads stand for the OTA tail nodes and meter the slice currents.
Vslice0   it0  0  0.3
Vslice1   it1  0  0.3
Vslice2   it2  0  0.3
Vslice3   it3  0  0.3
Vslice4   it4  0  0.3
Vslice5   it5  0  0.3
Vslice6   it6  0  0.3
Vslice7   it7  0  0.3

.control
set num_threads=1

* supply level for the code sources
op
let supply = v(vdd)
set high = "$&supply"
setplot const
destroy all

* ------------------------------------------------------------
* sweep all codes
* ------------------------------------------------------------
let total = vector(128)
let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let weight = 2^bit
    let level = $high * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let sink = i(vslice0) + i(vslice1) + i(vslice2) + i(vslice3) + i(vslice4) + i(vslice5) + i(vslice6) + i(vslice7)
  set sink_value = "$&sink"
  setplot const
  destroy all
  let total[code] = $sink_value
  let code = code + 1
end

* ------------------------------------------------------------
* steps in mean LSB
* ------------------------------------------------------------
let lsb = (total[127] - total[0]) / 127
let min_step = 1e9
let code = 0
while code < 127
  let step = (total[code + 1] - total[code]) / lsb
  if step < min_step
    let min_step = step
  end
  let code = code + 1
end
let base = total[0] / lsb

echo "min_step_lsb = $&min_step"
echo "base_lsb = $&base"
.endc
.end
