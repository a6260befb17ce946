* ------------------------------------------------------------
* aq_rc.cir : integrating resistor and capacitor arrays
* ------------------------------------------------------------

.subckt aq_rc VSS N1 N2 W

* resistor

* I and Q equal near the 8 MHz code
XR1 W N2 VSS sky130_fd_pr__res_high_po W=1.41 L=30

* C1 array, 28 units, 40 % over C2 for a sure start at code 0. Units of
* 8.6 um put code 127 at ss_cold and code 0 at ff_hot about 3 to 4 % inside
* the range limits on the extracted core (f goes as C^-0.5 there).

* C1 unit
XC1_0 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_2 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_3 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_4 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_5 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_6 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_7 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_8 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_9 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_10 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_11 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_12 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_13 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_14 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_15 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_16 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_17 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_18 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_19 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_20 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_21 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_22 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_23 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_24 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_25 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_26 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C1 unit
XC1_27 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6

* C2 array

* C2 unit
XC2_0 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_1 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_3 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_4 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_5 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_6 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_7 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_8 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_9 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_10 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_11 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_12 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_13 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_14 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_15 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_16 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_17 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_18 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6
* C2 unit
XC2_19 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6

.ends aq_rc
