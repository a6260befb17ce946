* ------------------------------------------------------------
* aq_dac.cir : binary-weighted trim DAC, one sink per slice
* ------------------------------------------------------------
.subckt aq_dac VDD VSS EN CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] IREF IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0]

* ------------------------------------------------------------
* input diode
* ------------------------------------------------------------
* unit, 1 uA of the 8 uA reference
XMD0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA of the 8 uA reference
XMD7 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------
* enable and code decoding
* ------------------------------------------------------------
* logic size
XMEN1 en_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMEN2 en_n EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMEN3 on[0] en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMEN4 on[0] en_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 0: NAND with EN, then inverter
XMNA1 off[1] CODE[0] stack[1] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB1 stack[1] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA1 off[1] CODE[0] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB1 off[1] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN1 on[1] off[1] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP1 on[1] off[1] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 1: NAND with EN, then inverter
XMNA2 off[2] CODE[1] stack[2] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB2 stack[2] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA2 off[2] CODE[1] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB2 off[2] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN2 on[2] off[2] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP2 on[2] off[2] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 2: NAND with EN, then inverter
XMNA3 off[3] CODE[2] stack[3] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB3 stack[3] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA3 off[3] CODE[2] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB3 off[3] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN3 on[3] off[3] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP3 on[3] off[3] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 3: NAND with EN, then inverter
XMNA4 off[4] CODE[3] stack[4] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB4 stack[4] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA4 off[4] CODE[3] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB4 off[4] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN4 on[4] off[4] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP4 on[4] off[4] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 4: NAND with EN, then inverter
XMNA5 off[5] CODE[4] stack[5] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB5 stack[5] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA5 off[5] CODE[4] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB5 off[5] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN5 on[5] off[5] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP5 on[5] off[5] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 5: NAND with EN, then inverter
XMNA6 off[6] CODE[5] stack[6] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB6 stack[6] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA6 off[6] CODE[5] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB6 off[6] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN6 on[6] off[6] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP6 on[6] off[6] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 6: NAND with EN, then inverter
XMNA7 off[7] CODE[6] stack[7] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMNB7 stack[7] EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMPA7 off[7] CODE[6] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMPB7 off[7] EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic size
XMIN7 on[7] off[7] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic size
XMIP7 on[7] off[7] VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* gate switches
* ------------------------------------------------------------
* Slices are switched at the sink gates, not in the drain path. The gate
* switch carries no DC current, so the output keeps the full compliance.
* pass switch, no DC current
XMS0 IREF on[0] gate[0] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG0 gate[0] en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS1 IREF on[1] gate[1] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG1 gate[1] off[1] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS2 IREF on[2] gate[2] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG2 gate[2] off[2] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS3 IREF on[3] gate[3] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG3 gate[3] off[3] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS4 IREF on[4] gate[4] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG4 gate[4] off[4] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS5 IREF on[5] gate[5] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG5 gate[5] off[5] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS6 IREF on[6] gate[6] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG6 gate[6] off[6] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass switch, no DC current
XMS7 IREF on[7] gate[7] VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the slice off
XMG7 gate[7] off[7] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* slice sinks
* ------------------------------------------------------------
* Every unit is its own instance, so each draws its own mismatch.
* unit, 1 uA, saturated from 0.15 V
XMU0_0 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_1 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_2 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_3 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_4 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_5 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_6 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_7 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_8 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_9 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_10 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_11 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_12 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_13 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_14 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_15 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_16 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_17 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_18 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_19 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_20 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_21 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_22 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_23 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_24 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_25 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_26 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_27 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_28 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_29 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_30 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU0_31 IT[0] gate[0] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU1_0 IT[1] gate[1] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU2_0 IT[2] gate[2] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU2_1 IT[2] gate[2] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU3_0 IT[3] gate[3] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU3_1 IT[3] gate[3] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU3_2 IT[3] gate[3] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU3_3 IT[3] gate[3] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU4_0 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_1 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_2 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_3 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_4 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_5 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_6 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU4_7 IT[4] gate[4] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU5_0 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_1 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_2 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_3 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_4 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_5 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_6 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_7 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_8 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_9 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_10 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_11 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_12 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_13 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_14 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU5_15 IT[5] gate[5] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU6_0 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_1 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_2 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_3 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_4 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_5 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_6 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_7 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_8 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_9 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_10 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_11 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_12 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_13 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_14 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_15 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_16 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_17 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_18 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_19 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_20 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_21 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_22 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_23 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_24 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_25 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_26 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_27 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_28 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_29 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_30 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU6_31 IT[6] gate[6] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit, 1 uA, saturated from 0.15 V
XMU7_0 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_1 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_2 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_3 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_4 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_5 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_6 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_7 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_8 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_9 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_10 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_11 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_12 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_13 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_14 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_15 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_16 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_17 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_18 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_19 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_20 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_21 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_22 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_23 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_24 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_25 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_26 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_27 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_28 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_29 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_30 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_31 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_32 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_33 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_34 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_35 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_36 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_37 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_38 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_39 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_40 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_41 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_42 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_43 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_44 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_45 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_46 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_47 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_48 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_49 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_50 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_51 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_52 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_53 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_54 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_55 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_56 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_57 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_58 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_59 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_60 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_61 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_62 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, 1 uA, saturated from 0.15 V
XMU7_63 IT[7] gate[7] VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
