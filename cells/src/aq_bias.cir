* ------------------------------------------------------------
* aq_bias.cir : constant-gm reference with start-up, VBN and VCM
* ------------------------------------------------------------
.subckt aq_bias VDD VSS EN IREF VBN VCM

* ------------------------------------------------------------
* enable inverter
* ------------------------------------------------------------
* logic size
XMEN1 en_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic size
XMEN2 en_n EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* constant-gm core, K = 4
* ------------------------------------------------------------
* 16 OTA units at the OTA density, 0.5 uA each
XM1 gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
* 64 units, K = 4
XM2 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64
* about 13 kOhm, sets 8 uA at tt
XR1 source_r VSS VSS sky130_fd_pr__res_high_po W=1.41 L=51
* 4 units of 2 uA, lvt for headroom at 1.62 V
XM3 gate_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* 4 units, 8 uA
XM4 gate_n gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* ------------------------------------------------------------
* start-up
* ------------------------------------------------------------
* The weak pull-up holds kick high while the core carries no current. Once
* gate_n rises, XMS2 pulls kick low and XMS3 turns off.
* weak pull-up, long channel
XMS1 kick en_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong against XMS1 at 8 uA
XMS2 kick gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injects from gate_p into gate_n
XMS3 gate_p kick gate_n VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds kick low while disabled
XMS4 kick en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* power-down clamps
* ------------------------------------------------------------
* minimum size
XMD1 gate_n en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XMD2 gate_p EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XMD3 VBN en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XMD4 VCM en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XMD5 vcm_gate en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* IREF and VBN
* ------------------------------------------------------------
* 8 uA into the DAC diode
XM5 IREF gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* 10 uA for VBN
XM6 VBN gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
* VBN reference device, 10 uA
XM7 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* VCM divider and filter
* ------------------------------------------------------------
* XMR is one unit of the follower at its current density and source voltage,
* so its drop cancels the follower drop and VCM lands near ref_mid. The diode
* takes part of the level off the supply. The divider sees about 33 kOhm at
* vcm_gate, so XCF sets a pole near 0.25 MHz and a time constant of 0.6 us.
* string switch
XMS string_top en_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 68 kOhm, 9 uA at tt
XR2 string_top vcm_gate VSS sky130_fd_pr__res_high_po W=1.41 L=262
* filter, ten units, 19 pF in all
XCF0 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF1 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF2 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF3 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF4 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF5 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF6 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF7 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF8 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF9 vcm_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* one follower unit
XMR vcm_gate vcm_gate ref_mid VSS sky130_fd_pr__nfet_03v3_nvt W=16 L=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 49 kOhm
XR3 ref_mid vcm_diode VSS sky130_fd_pr__res_high_po W=1.41 L=190
* threshold share of VCM, large for low 1/f noise
XM9 vcm_diode vcm_diode VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------
* VCM follower
* ------------------------------------------------------------
* supply switch, the native follower conducts with its gate at VSS
XMFS follower_drain en_n VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twelve replica units, about 2.5 mS at 110 uA
XMF follower_drain vcm_gate VCM VSS sky130_fd_pr__nfet_03v3_nvt W=16 L=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12
* about 10 kOhm, 110 uA at tt
XRT VCM VSS VSS sky130_fd_pr__res_high_po W=1.41 L=42
* local decoupling
XC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends
