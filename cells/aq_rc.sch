v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_rc.sch : generated from cells/src/aq_rc.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 40 0 0 {name=p2 lab=N1}
C {iopin.sym} -200 80 0 0 {name=p3 lab=N2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=W}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=1.41 L=30 mult=1}
N 100 -30 100 -50 {lab=W}
C {lab_pin.sym} 100 -50 0 0 {name=l5 sig_type=std_logic lab=W}
N 100 30 100 50 {lab=N2}
C {lab_pin.sym} 100 50 0 0 {name=l6 sig_type=std_logic lab=N2}
N 80 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {I and Q equal near the 8 MHz code} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1_0 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 -30 420 -50 {lab=N1}
C {lab_pin.sym} 420 -50 0 0 {name=l8 sig_type=std_logic lab=N1}
N 420 30 420 50 {lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {C1 unit} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 0 0 0 {name=C1_1 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 -30 740 -50 {lab=N1}
C {lab_pin.sym} 740 -50 0 0 {name=l10 sig_type=std_logic lab=N1}
N 740 30 740 50 {lab=VSS}
C {lab_pin.sym} 740 50 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {C1 unit} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=C1_2 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 -30 1060 -50 {lab=N1}
C {lab_pin.sym} 1060 -50 0 0 {name=l12 sig_type=std_logic lab=N1}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {C1 unit} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=C1_3 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 -30 1380 -50 {lab=N1}
C {lab_pin.sym} 1380 -50 0 0 {name=l14 sig_type=std_logic lab=N1}
N 1380 30 1380 50 {lab=VSS}
C {lab_pin.sym} 1380 50 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {C1 unit} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C1_4 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 -30 1700 -50 {lab=N1}
C {lab_pin.sym} 1700 -50 0 0 {name=l16 sig_type=std_logic lab=N1}
N 1700 30 1700 50 {lab=VSS}
C {lab_pin.sym} 1700 50 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {C1 unit} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 260 0 0 {name=C1_5 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 230 100 210 {lab=N1}
C {lab_pin.sym} 100 210 0 0 {name=l18 sig_type=std_logic lab=N1}
N 100 290 100 310 {lab=VSS}
C {lab_pin.sym} 100 310 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {C1 unit} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 260 0 0 {name=C1_6 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 230 420 210 {lab=N1}
C {lab_pin.sym} 420 210 0 0 {name=l20 sig_type=std_logic lab=N1}
N 420 290 420 310 {lab=VSS}
C {lab_pin.sym} 420 310 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {C1 unit} 450 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 260 0 0 {name=C1_7 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 230 740 210 {lab=N1}
C {lab_pin.sym} 740 210 0 0 {name=l22 sig_type=std_logic lab=N1}
N 740 290 740 310 {lab=VSS}
C {lab_pin.sym} 740 310 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {C1 unit} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 260 0 0 {name=C1_8 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 230 1060 210 {lab=N1}
C {lab_pin.sym} 1060 210 0 0 {name=l24 sig_type=std_logic lab=N1}
N 1060 290 1060 310 {lab=VSS}
C {lab_pin.sym} 1060 310 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {C1 unit} 1090 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 260 0 0 {name=C1_9 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 230 1380 210 {lab=N1}
C {lab_pin.sym} 1380 210 0 0 {name=l26 sig_type=std_logic lab=N1}
N 1380 290 1380 310 {lab=VSS}
C {lab_pin.sym} 1380 310 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {C1 unit} 1410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 260 0 0 {name=C1_10 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 230 1700 210 {lab=N1}
C {lab_pin.sym} 1700 210 0 0 {name=l28 sig_type=std_logic lab=N1}
N 1700 290 1700 310 {lab=VSS}
C {lab_pin.sym} 1700 310 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {C1 unit} 1730 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=C1_11 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 490 100 470 {lab=N1}
C {lab_pin.sym} 100 470 0 0 {name=l30 sig_type=std_logic lab=N1}
N 100 550 100 570 {lab=VSS}
C {lab_pin.sym} 100 570 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {C1 unit} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 520 0 0 {name=C1_12 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 490 420 470 {lab=N1}
C {lab_pin.sym} 420 470 0 0 {name=l32 sig_type=std_logic lab=N1}
N 420 550 420 570 {lab=VSS}
C {lab_pin.sym} 420 570 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {C1 unit} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 520 0 0 {name=C1_13 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 490 740 470 {lab=N1}
C {lab_pin.sym} 740 470 0 0 {name=l34 sig_type=std_logic lab=N1}
N 740 550 740 570 {lab=VSS}
C {lab_pin.sym} 740 570 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {C1 unit} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=C1_14 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 490 1060 470 {lab=N1}
C {lab_pin.sym} 1060 470 0 0 {name=l36 sig_type=std_logic lab=N1}
N 1060 550 1060 570 {lab=VSS}
C {lab_pin.sym} 1060 570 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {C1 unit} 1090 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 520 0 0 {name=C1_15 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 490 1380 470 {lab=N1}
C {lab_pin.sym} 1380 470 0 0 {name=l38 sig_type=std_logic lab=N1}
N 1380 550 1380 570 {lab=VSS}
C {lab_pin.sym} 1380 570 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {C1 unit} 1410 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 520 0 0 {name=C1_16 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 490 1700 470 {lab=N1}
C {lab_pin.sym} 1700 470 0 0 {name=l40 sig_type=std_logic lab=N1}
N 1700 550 1700 570 {lab=VSS}
C {lab_pin.sym} 1700 570 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {C1 unit} 1730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 780 0 0 {name=C1_17 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 750 100 730 {lab=N1}
C {lab_pin.sym} 100 730 0 0 {name=l42 sig_type=std_logic lab=N1}
N 100 810 100 830 {lab=VSS}
C {lab_pin.sym} 100 830 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {C1 unit} 130 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=C1_18 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 750 420 730 {lab=N1}
C {lab_pin.sym} 420 730 0 0 {name=l44 sig_type=std_logic lab=N1}
N 420 810 420 830 {lab=VSS}
C {lab_pin.sym} 420 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {C1 unit} 450 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 780 0 0 {name=C1_19 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 750 740 730 {lab=N1}
C {lab_pin.sym} 740 730 0 0 {name=l46 sig_type=std_logic lab=N1}
N 740 810 740 830 {lab=VSS}
C {lab_pin.sym} 740 830 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {C1 unit} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 780 0 0 {name=C1_20 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 750 1060 730 {lab=N1}
C {lab_pin.sym} 1060 730 0 0 {name=l48 sig_type=std_logic lab=N1}
N 1060 810 1060 830 {lab=VSS}
C {lab_pin.sym} 1060 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {C1 unit} 1090 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 780 0 0 {name=C1_21 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 750 1380 730 {lab=N1}
C {lab_pin.sym} 1380 730 0 0 {name=l50 sig_type=std_logic lab=N1}
N 1380 810 1380 830 {lab=VSS}
C {lab_pin.sym} 1380 830 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {C1 unit} 1410 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 780 0 0 {name=C1_22 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 750 1700 730 {lab=N1}
C {lab_pin.sym} 1700 730 0 0 {name=l52 sig_type=std_logic lab=N1}
N 1700 810 1700 830 {lab=VSS}
C {lab_pin.sym} 1700 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {C1 unit} 1730 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1040 0 0 {name=C1_23 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 1010 100 990 {lab=N1}
C {lab_pin.sym} 100 990 0 0 {name=l54 sig_type=std_logic lab=N1}
N 100 1070 100 1090 {lab=VSS}
C {lab_pin.sym} 100 1090 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {C1 unit} 130 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1040 0 0 {name=C1_24 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 1010 420 990 {lab=N1}
C {lab_pin.sym} 420 990 0 0 {name=l56 sig_type=std_logic lab=N1}
N 420 1070 420 1090 {lab=VSS}
C {lab_pin.sym} 420 1090 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {C1 unit} 450 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1040 0 0 {name=C1_25 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 1010 740 990 {lab=N1}
C {lab_pin.sym} 740 990 0 0 {name=l58 sig_type=std_logic lab=N1}
N 740 1070 740 1090 {lab=VSS}
C {lab_pin.sym} 740 1090 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {C1 unit} 770 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1040 0 0 {name=C1_26 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 1010 1060 990 {lab=N1}
C {lab_pin.sym} 1060 990 0 0 {name=l60 sig_type=std_logic lab=N1}
N 1060 1070 1060 1090 {lab=VSS}
C {lab_pin.sym} 1060 1090 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {C1 unit} 1090 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1040 0 0 {name=C1_27 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 1010 1380 990 {lab=N1}
C {lab_pin.sym} 1380 990 0 0 {name=l62 sig_type=std_logic lab=N1}
N 1380 1070 1380 1090 {lab=VSS}
C {lab_pin.sym} 1380 1090 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {C1 unit} 1410 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1040 0 0 {name=C2_0 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 1010 1700 990 {lab=N2}
C {lab_pin.sym} 1700 990 0 0 {name=l64 sig_type=std_logic lab=N2}
N 1700 1070 1700 1090 {lab=VSS}
C {lab_pin.sym} 1700 1090 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {C2 unit} 1730 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=C2_1 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 1270 100 1250 {lab=N2}
C {lab_pin.sym} 100 1250 0 0 {name=l66 sig_type=std_logic lab=N2}
N 100 1330 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {C2 unit} 130 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=C2_2 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 1270 420 1250 {lab=N2}
C {lab_pin.sym} 420 1250 0 0 {name=l68 sig_type=std_logic lab=N2}
N 420 1330 420 1350 {lab=VSS}
C {lab_pin.sym} 420 1350 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {C2 unit} 450 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1300 0 0 {name=C2_3 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 1270 740 1250 {lab=N2}
C {lab_pin.sym} 740 1250 0 0 {name=l70 sig_type=std_logic lab=N2}
N 740 1330 740 1350 {lab=VSS}
C {lab_pin.sym} 740 1350 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {C2 unit} 770 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1300 0 0 {name=C2_4 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 1270 1060 1250 {lab=N2}
C {lab_pin.sym} 1060 1250 0 0 {name=l72 sig_type=std_logic lab=N2}
N 1060 1330 1060 1350 {lab=VSS}
C {lab_pin.sym} 1060 1350 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {C2 unit} 1090 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1300 0 0 {name=C2_5 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 1270 1380 1250 {lab=N2}
C {lab_pin.sym} 1380 1250 0 0 {name=l74 sig_type=std_logic lab=N2}
N 1380 1330 1380 1350 {lab=VSS}
C {lab_pin.sym} 1380 1350 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {C2 unit} 1410 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1300 0 0 {name=C2_6 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 1270 1700 1250 {lab=N2}
C {lab_pin.sym} 1700 1250 0 0 {name=l76 sig_type=std_logic lab=N2}
N 1700 1330 1700 1350 {lab=VSS}
C {lab_pin.sym} 1700 1350 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {C2 unit} 1730 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1560 0 0 {name=C2_7 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 1530 100 1510 {lab=N2}
C {lab_pin.sym} 100 1510 0 0 {name=l78 sig_type=std_logic lab=N2}
N 100 1590 100 1610 {lab=VSS}
C {lab_pin.sym} 100 1610 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {C2 unit} 130 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1560 0 0 {name=C2_8 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 1530 420 1510 {lab=N2}
C {lab_pin.sym} 420 1510 0 0 {name=l80 sig_type=std_logic lab=N2}
N 420 1590 420 1610 {lab=VSS}
C {lab_pin.sym} 420 1610 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {C2 unit} 450 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1560 0 0 {name=C2_9 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 1530 740 1510 {lab=N2}
C {lab_pin.sym} 740 1510 0 0 {name=l82 sig_type=std_logic lab=N2}
N 740 1590 740 1610 {lab=VSS}
C {lab_pin.sym} 740 1610 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {C2 unit} 770 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1560 0 0 {name=C2_10 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 1530 1060 1510 {lab=N2}
C {lab_pin.sym} 1060 1510 0 0 {name=l84 sig_type=std_logic lab=N2}
N 1060 1590 1060 1610 {lab=VSS}
C {lab_pin.sym} 1060 1610 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {C2 unit} 1090 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1560 0 0 {name=C2_11 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 1530 1380 1510 {lab=N2}
C {lab_pin.sym} 1380 1510 0 0 {name=l86 sig_type=std_logic lab=N2}
N 1380 1590 1380 1610 {lab=VSS}
C {lab_pin.sym} 1380 1610 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {C2 unit} 1410 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1560 0 0 {name=C2_12 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 1530 1700 1510 {lab=N2}
C {lab_pin.sym} 1700 1510 0 0 {name=l88 sig_type=std_logic lab=N2}
N 1700 1590 1700 1610 {lab=VSS}
C {lab_pin.sym} 1700 1610 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {C2 unit} 1730 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1820 0 0 {name=C2_13 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 1790 100 1770 {lab=N2}
C {lab_pin.sym} 100 1770 0 0 {name=l90 sig_type=std_logic lab=N2}
N 100 1850 100 1870 {lab=VSS}
C {lab_pin.sym} 100 1870 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {C2 unit} 130 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1820 0 0 {name=C2_14 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 420 1790 420 1770 {lab=N2}
C {lab_pin.sym} 420 1770 0 0 {name=l92 sig_type=std_logic lab=N2}
N 420 1850 420 1870 {lab=VSS}
C {lab_pin.sym} 420 1870 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {C2 unit} 450 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1820 0 0 {name=C2_15 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 740 1790 740 1770 {lab=N2}
C {lab_pin.sym} 740 1770 0 0 {name=l94 sig_type=std_logic lab=N2}
N 740 1850 740 1870 {lab=VSS}
C {lab_pin.sym} 740 1870 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {C2 unit} 770 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1820 0 0 {name=C2_16 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1060 1790 1060 1770 {lab=N2}
C {lab_pin.sym} 1060 1770 0 0 {name=l96 sig_type=std_logic lab=N2}
N 1060 1850 1060 1870 {lab=VSS}
C {lab_pin.sym} 1060 1870 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {C2 unit} 1090 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1820 0 0 {name=C2_17 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1380 1790 1380 1770 {lab=N2}
C {lab_pin.sym} 1380 1770 0 0 {name=l98 sig_type=std_logic lab=N2}
N 1380 1850 1380 1870 {lab=VSS}
C {lab_pin.sym} 1380 1870 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {C2 unit} 1410 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1820 0 0 {name=C2_18 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 1700 1790 1700 1770 {lab=N2}
C {lab_pin.sym} 1700 1770 0 0 {name=l100 sig_type=std_logic lab=N2}
N 1700 1850 1700 1870 {lab=VSS}
C {lab_pin.sym} 1700 1870 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {C2 unit} 1730 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2080 0 0 {name=C2_19 model=cap_mim_m3_1 spiceprefix=X W=8.6 L=8.6 MF=1}
N 100 2050 100 2030 {lab=N2}
C {lab_pin.sym} 100 2030 0 0 {name=l102 sig_type=std_logic lab=N2}
N 100 2110 100 2130 {lab=VSS}
C {lab_pin.sym} 100 2130 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {C2 unit} 130 2120 0 0 0.15 0.15 {}
