aq_bias start-up from an enable edge and a slow supply ramp, loop gain
* ------------------------------------------------------------
* bias.sp : bias start-up and constant-gm loop gain
* ------------------------------------------------------------

* ------------------------------------------------------------
* case 1: enable edge at 1 us, supply steady
* ------------------------------------------------------------
Vsupply_edge  vdd_edge       0  {vdd}
Venable_edge  en_edge_drive  0  PULSE(0 {vdd} 1u 1n 1n 1 2)
Renable_edge  en_edge_drive  en_edge  1k
Vcode_edge    code_edge_drive 0 0
Rcode_edge    code_edge_drive code_edge 1k
Vslice_edge   slice_edge     0  0.3
Vbuffer_edge  vdd_buffer_edge 0 {vdd}

Xbias_edge vdd_edge 0 en_edge iref_edge vbn_edge vcm_edge aq_bias
Vmeter_edge iref_edge iref_dac_edge 0
Xdac_edge vdd_edge 0 en_edge code_edge code_edge code_edge code_edge code_edge code_edge code_edge iref_dac_edge slice_edge slice_edge slice_edge slice_edge slice_edge slice_edge slice_edge slice_edge aq_dac
Xbuffer_edge_i vdd_buffer_edge 0 vcm_edge vbn_edge out_edge_i aq_buf
Xbuffer_edge_q vdd_buffer_edge 0 vcm_edge vbn_edge out_edge_q aq_buf

* ------------------------------------------------------------
* case 2: supply ramp over 100 us, enable tied high
* ------------------------------------------------------------
Vsupply_ramp  vdd_ramp  0  PWL(0 0 100u {vdd})
Renable_ramp  vdd_ramp  en_ramp  1k
Rcode_ramp    code_ramp 0  1k
Vslice_ramp   slice_ramp 0 0.3

Xbias_ramp vdd_ramp 0 en_ramp iref_ramp vbn_ramp vcm_ramp aq_bias
Vmeter_ramp iref_ramp iref_dac_ramp 0
Xdac_ramp vdd_ramp 0 en_ramp code_ramp code_ramp code_ramp code_ramp code_ramp code_ramp code_ramp iref_dac_ramp slice_ramp slice_ramp slice_ramp slice_ramp slice_ramp slice_ramp slice_ramp slice_ramp aq_dac
Xbuffer_ramp_i vdd_ramp 0 vcm_ramp vbn_ramp out_ramp_i aq_buf
Xbuffer_ramp_q vdd_ramp 0 vcm_ramp vbn_ramp out_ramp_q aq_buf

* ------------------------------------------------------------
* case 3: constant-gm loop broken at the gate of XM2
* ------------------------------------------------------------
* The loop cannot be opened inside aq_bias, so this copy repeats its core
* and start-up devices with the gate of XM2 on its own pin. Keep it in step
* with aq_bias. The start-up copy keeps the operating point off zero.
.subckt bias_loop VDD VSS TEST RETURN
XM1 RETURN RETURN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XM2 gate_p TEST source_r VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64
XR1 source_r VSS VSS sky130_fd_pr__res_high_po W=1.41 L=51
XM3 gate_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XM4 RETURN gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMS1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 kick RETURN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 gate_p kick RETURN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

Vsupply_loop  vdd_loop  0  {vdd}
Xloop vdd_loop 0 loop_test loop_return bias_loop
Lbreak        loop_return loop_test  1G
Cinject       loop_test loop_ac    1
Vinject       loop_ac   0  DC 0 AC 1

.control
set num_threads=1
* With the trapezoidal rule ngspice stalled near 2 us at ss_cold once the DAC
* base had 32 units; gear integration runs it in about 35 s to the same figures.
option method=gear
save i(vmeter_edge) i(vmeter_ramp) i(vsupply_edge) v(vbn_edge) v(vcm_edge) i(vsupply_loop) v(loop_return) v(loop_test)

* ------------------------------------------------------------
* start-up transients
* ------------------------------------------------------------
tran 20n 110u
meas tran iref_edge avg i(vmeter_edge) from=9u to=10u
meas tran iref_ramp avg i(vmeter_ramp) from=108u to=110u
meas tran vbn avg v(vbn_edge) from=9u to=10u
meas tran vcm avg v(vcm_edge) from=9u to=10u
meas tran supply avg i(vsupply_edge) from=9u to=10u
let startup = 1e6 * iref_edge
if iref_ramp < iref_edge
  let startup = 1e6 * iref_ramp
end
let supply_ua = -1e6 * supply
echo "bias point: IREF $&iref_edge A, VBN $&vbn V, VCM $&vcm V, supply $&supply_ua uA"

* settling after the enable edge, within 1%
let iref_near = 0.99 * iref_edge
let vcm_near = 0.99 * vcm
meas tran iref_settled when i(vmeter_edge)=$&iref_near cross=last
meas tran vcm_settled when v(vcm_edge)=$&vcm_near cross=last
let iref_settle_us = 1e6 * iref_settled - 1
let vcm_settle_us = 1e6 * vcm_settled - 1
echo "settled after enable: IREF $&iref_settle_us us, VCM $&vcm_settle_us us"
echo "startup_iref_ua = $&startup"

* ------------------------------------------------------------
* broken-loop gain
* ------------------------------------------------------------
op
let loop_current = -1e6 * i(vsupply_loop)
set loop_current_value = "$&loop_current"
ac lin 1 10 10
let loop = mag(v(loop_return) / v(loop_test))
* A copy stuck at zero current would show a false low gain, so its figure is
* left out and the row fails.
echo "loop copy supply current: $loop_current_value uA"
if $loop_current_value < 4
  echo "loop copy is off, loop gain not printed"
else
  echo "loop_gain = $&loop"
end
.endc
.end
