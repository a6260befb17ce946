* merge_units.spice : a small flat netlist in the form that Magic extracts
* Three units of one slice (the second with drain and source the other way
* round), one unit on other nets, a capacitor unit and a wiring capacitance.
.subckt cell VDD VSS A B Y
X0 Y A S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.29 ps=3.16 w=0.5 l=4
X1 S A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=3.16 as=0.145 ps=1.58 w=0.5 l=4
X2 Y A S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.29 ps=3.16 w=0.5 l=4
X3 Y B S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X4 Y VSS sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
C0 Y VSS 1.21k
.ends cell
