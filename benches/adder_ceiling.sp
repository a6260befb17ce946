adder ceiling bench: highest W of the six-transistor NMOS adder
* ---------------------------------------------------------------------------
* adder_ceiling.sp : W ceiling of the six-transistor NMOS adder
* ---------------------------------------------------------------------------
*
* Study copy of the specified adder, not a project cell. Two lvt source-coupled
* pairs (Y1/Y2 and Y3/W) share two lvt pull-ups with their gates on VDD, which
* is the highest any NMOS pull-up gate can sit. W is the source of its pull-up,
* so it cannot rise above VDD - V_GS. The pull-up bulk goes either to VSS or,
* as in an isolated p-well, to its own source.

* ---- study adder, 2 x 125 uA ----------------------------------------------
.subckt six_adder VDD VSS Y1 Y2 Y3 VBN W X BULK_W BULK_X

* tails, 12.5 units of the VBN diode
XMTA tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTB tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input pairs
XM1 X Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 W Y2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM3 X Y3 tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4 W W tail_b VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pull-ups
XM5 VDD VDD X BULK_X sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6 VDD VDD W BULK_W sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends six_adder

* ---- supply, bias and inputs ----------------------------------------------
Vdd   vdd   0     {vdd}
Ibias vdd   vbn   10u
XMB   vbn   vbn   0  0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vcm   vcm_drive  0  1.0
Rcm   vcm_drive  vcm  1k
Vstep y1_drive   vcm  0
Ry1   y1_drive   y1   1k

* ---- bulk on VSS, and bulk on the pull-up source --------------------------
Xsub  vdd 0 y1 vcm vcm vbn w_sub x_sub 0     0     six_adder
Xiso  vdd 0 y1 vcm vcm vbn w_iso x_iso w_iso x_iso six_adder

.control
set num_threads=1
dc Vstep 0 0.8 0.01

* W at VCM and at the 1.2 V peak
let w_vcm_v      = v(w_sub)[0]
let w_peak_v     = v(w_sub)[20]
let w_max_v      = vecmax(v(w_sub))
let w_vcm_iso_v  = v(w_iso)[0]
let w_peak_iso_v = v(w_iso)[20]
let w_max_iso_v  = vecmax(v(w_iso))
echo "w_vcm_v = $&w_vcm_v"
echo "w_peak_v = $&w_peak_v"
echo "w_max_v = $&w_max_v"
echo "w_vcm_iso_v = $&w_vcm_iso_v"
echo "w_peak_iso_v = $&w_peak_iso_v"
echo "w_max_iso_v = $&w_max_iso_v"
.endc

.end
