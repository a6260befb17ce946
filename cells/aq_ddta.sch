v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_ddta.sch : generated from cells/src/aq_ddta.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=Y1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=Y2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=Y3}
C {iopin.sym} -200 240 0 0 {name=p7 lab=Y4}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -200 320 0 0 {name=p9 lab=IT[7]}
C {iopin.sym} -200 360 0 0 {name=p10 lab=IT[6]}
C {iopin.sym} -200 400 0 0 {name=p11 lab=IT[5]}
C {iopin.sym} -200 440 0 0 {name=p12 lab=IT[4]}
C {iopin.sym} -200 480 0 0 {name=p13 lab=IT[3]}
C {iopin.sym} -200 520 0 0 {name=p14 lab=IT[2]}
C {iopin.sym} -200 560 0 0 {name=p15 lab=IT[1]}
C {iopin.sym} -200 600 0 0 {name=p16 lab=IT[0]}
C {iopin.sym} -200 640 0 0 {name=p17 lab=W}
C {iopin.sym} -200 680 0 0 {name=p18 lab=OP}
C {iopin.sym} -200 720 0 0 {name=p19 lab=ON}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MI1 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 120 30 120 50 {lab=EN_B}
C {lab_pin.sym} 120 50 0 0 {name=l20 sig_type=std_logic lab=EN_B}
N 80 0 60 0 {lab=EN}
C {lab_pin.sym} 60 0 0 0 {name=l21 sig_type=std_logic lab=EN}
N 120 -30 120 -50 {lab=VDD}
C {lab_pin.sym} 120 -50 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 120 0 160 0 {lab=VDD}
C {lab_pin.sym} 160 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {inverter} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
N 440 -30 440 -50 {lab=EN_B}
C {lab_pin.sym} 440 -50 0 0 {name=l24 sig_type=std_logic lab=EN_B}
N 400 0 380 0 {lab=EN}
C {lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=EN}
N 440 30 440 50 {lab=VSS}
C {lab_pin.sym} 440 50 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {inverter} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MG1 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 760 -30 760 -50 {lab=VBN}
C {lab_pin.sym} 760 -50 0 0 {name=l28 sig_type=std_logic lab=VBN}
N 720 0 700 0 {lab=EN}
C {lab_pin.sym} 700 0 0 0 {name=l29 sig_type=std_logic lab=EN}
N 760 30 760 50 {lab=vbn_on}
C {lab_pin.sym} 760 50 0 0 {name=l30 sig_type=std_logic lab=vbn_on}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {VBN pass gate} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MG2 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
N 1080 -30 1080 -50 {lab=vbn_on}
C {lab_pin.sym} 1080 -50 0 0 {name=l32 sig_type=std_logic lab=vbn_on}
N 1040 0 1020 0 {lab=EN_B}
C {lab_pin.sym} 1020 0 0 0 {name=l33 sig_type=std_logic lab=EN_B}
N 1080 30 1080 50 {lab=VSS}
C {lab_pin.sym} 1080 50 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1080 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {holds the local bias off} 1090 40 0 0 0.15 0.15 {}
C {aq_adder.sym} 1380 0 0 0 {name=Xadder}
N 1320 -60 1280 -60 {lab=VDD}
C {lab_pin.sym} 1280 -60 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 1320 -40 1280 -40 {lab=VSS}
C {lab_pin.sym} 1280 -40 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 1320 -20 1280 -20 {lab=Y1}
C {lab_pin.sym} 1280 -20 0 0 {name=l38 sig_type=std_logic lab=Y1}
N 1320 0 1280 0 {lab=Y2}
C {lab_pin.sym} 1280 0 0 0 {name=l39 sig_type=std_logic lab=Y2}
N 1320 20 1280 20 {lab=Y3}
C {lab_pin.sym} 1280 20 0 0 {name=l40 sig_type=std_logic lab=Y3}
N 1320 40 1280 40 {lab=vbn_on}
C {lab_pin.sym} 1280 40 0 0 {name=l41 sig_type=std_logic lab=vbn_on}
N 1320 60 1280 60 {lab=W}
C {lab_pin.sym} 1280 60 0 0 {name=l42 sig_type=std_logic lab=W}
C {aq_ota.sym} 1700 0 0 0 {name=Xota}
N 1640 -130 1600 -130 {lab=VDD}
C {lab_pin.sym} 1600 -130 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 1640 -110 1600 -110 {lab=VSS}
C {lab_pin.sym} 1600 -110 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 1640 -90 1600 -90 {lab=W}
C {lab_pin.sym} 1600 -90 0 0 {name=l45 sig_type=std_logic lab=W}
N 1640 -70 1600 -70 {lab=Y4}
C {lab_pin.sym} 1600 -70 0 0 {name=l46 sig_type=std_logic lab=Y4}
N 1640 -50 1600 -50 {lab=IT[7]}
C {lab_pin.sym} 1600 -50 0 0 {name=l47 sig_type=std_logic lab=IT[7]}
N 1640 -30 1600 -30 {lab=IT[6]}
C {lab_pin.sym} 1600 -30 0 0 {name=l48 sig_type=std_logic lab=IT[6]}
N 1640 -10 1600 -10 {lab=IT[5]}
C {lab_pin.sym} 1600 -10 0 0 {name=l49 sig_type=std_logic lab=IT[5]}
N 1640 10 1600 10 {lab=IT[4]}
C {lab_pin.sym} 1600 10 0 0 {name=l50 sig_type=std_logic lab=IT[4]}
N 1640 30 1600 30 {lab=IT[3]}
C {lab_pin.sym} 1600 30 0 0 {name=l51 sig_type=std_logic lab=IT[3]}
N 1640 50 1600 50 {lab=IT[2]}
C {lab_pin.sym} 1600 50 0 0 {name=l52 sig_type=std_logic lab=IT[2]}
N 1640 70 1600 70 {lab=IT[1]}
C {lab_pin.sym} 1600 70 0 0 {name=l53 sig_type=std_logic lab=IT[1]}
N 1640 90 1600 90 {lab=IT[0]}
C {lab_pin.sym} 1600 90 0 0 {name=l54 sig_type=std_logic lab=IT[0]}
N 1640 110 1600 110 {lab=OP}
C {lab_pin.sym} 1600 110 0 0 {name=l55 sig_type=std_logic lab=OP}
N 1640 130 1600 130 {lab=ON}
C {lab_pin.sym} 1600 130 0 0 {name=l56 sig_type=std_logic lab=ON}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 120 550 120 570 {lab=preset_top}
C {lab_pin.sym} 120 570 0 0 {name=l57 sig_type=std_logic lab=preset_top}
N 80 520 60 520 {lab=EN}
C {lab_pin.sym} 60 520 0 0 {name=l58 sig_type=std_logic lab=EN}
N 120 490 120 470 {lab=VDD}
C {lab_pin.sym} 120 470 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 120 520 160 520 {lab=VDD}
C {lab_pin.sym} 160 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {divider supply switch} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=RP1 model=res_high_po spiceprefix=X W=0.35 L=90 mult=1}
N 420 490 420 470 {lab=preset_top}
C {lab_pin.sym} 420 470 0 0 {name=l61 sig_type=std_logic lab=preset_top}
N 420 550 420 570 {lab=preset}
C {lab_pin.sym} 420 570 0 0 {name=l62 sig_type=std_logic lab=preset}
N 400 520 380 520 {lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {preset near VCM + 0.3 V} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 520 0 0 {name=RP2 model=res_high_po spiceprefix=X W=0.35 L=240 mult=1}
N 740 490 740 470 {lab=preset}
C {lab_pin.sym} 740 470 0 0 {name=l64 sig_type=std_logic lab=preset}
N 740 550 740 570 {lab=VSS}
C {lab_pin.sym} 740 570 0 0 {name=l65 sig_type=std_logic lab=VSS}
N 720 520 700 520 {lab=VSS}
C {lab_pin.sym} 700 520 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {preset near VCM + 0.3 V} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 520 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 1080 550 1080 570 {lab=Y1}
C {lab_pin.sym} 1080 570 0 0 {name=l67 sig_type=std_logic lab=Y1}
N 1040 520 1020 520 {lab=EN}
C {lab_pin.sym} 1020 520 0 0 {name=l68 sig_type=std_logic lab=EN}
N 1080 490 1080 470 {lab=preset}
C {lab_pin.sym} 1080 470 0 0 {name=l69 sig_type=std_logic lab=preset}
N 1080 520 1120 520 {lab=VDD}
C {lab_pin.sym} 1120 520 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {preset switch} 1090 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 520 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 1400 490 1400 470 {lab=bias_p}
C {lab_pin.sym} 1400 470 0 0 {name=l71 sig_type=std_logic lab=bias_p}
N 1360 520 1340 520 {lab=vbn_on}
C {lab_pin.sym} 1340 520 0 0 {name=l72 sig_type=std_logic lab=vbn_on}
N 1400 550 1400 570 {lab=VSS}
C {lab_pin.sym} 1400 570 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 1400 520 1440 520 {lab=VSS}
C {lab_pin.sym} 1440 520 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {10 uA reference sink} 1410 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=MB2 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
N 1720 550 1720 570 {lab=bias_p}
C {lab_pin.sym} 1720 570 0 0 {name=l75 sig_type=std_logic lab=bias_p}
N 1680 520 1660 520 {lab=bias_p}
C {lab_pin.sym} 1660 520 0 0 {name=l76 sig_type=std_logic lab=bias_p}
N 1720 490 1720 470 {lab=VDD}
C {lab_pin.sym} 1720 470 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 1720 520 1760 520 {lab=VDD}
C {lab_pin.sym} 1760 520 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {PMOS bias diode} 1730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 780 0 0 {name=MF1 model=nfet_01v8_lvt spiceprefix=X W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 mult=1}
N 120 750 120 730 {lab=VDD}
C {lab_pin.sym} 120 730 0 0 {name=l79 sig_type=std_logic lab=VDD}
N 80 780 60 780 {lab=Y4}
C {lab_pin.sym} 60 780 0 0 {name=l80 sig_type=std_logic lab=Y4}
N 120 810 120 830 {lab=follow}
C {lab_pin.sym} 120 830 0 0 {name=l81 sig_type=std_logic lab=follow}
N 120 780 160 780 {lab=VSS}
C {lab_pin.sym} 160 780 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {VCM follower, clamp density} 130 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=RF model=res_high_po spiceprefix=X W=0.35 L=12 mult=1}
N 420 750 420 730 {lab=follow}
C {lab_pin.sym} 420 730 0 0 {name=l83 sig_type=std_logic lab=follow}
N 420 810 420 830 {lab=shift}
C {lab_pin.sym} 420 830 0 0 {name=l84 sig_type=std_logic lab=shift}
N 400 780 380 780 {lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {0.27 V below the follower} 450 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 780 0 0 {name=MF2 model=nfet_01v8 spiceprefix=X W=4.5 L=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=1}
N 760 750 760 730 {lab=shift}
C {lab_pin.sym} 760 730 0 0 {name=l86 sig_type=std_logic lab=shift}
N 720 780 700 780 {lab=vbn_on}
C {lab_pin.sym} 700 780 0 0 {name=l87 sig_type=std_logic lab=vbn_on}
N 760 810 760 830 {lab=VSS}
C {lab_pin.sym} 760 830 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 760 780 800 780 {lab=VSS}
C {lab_pin.sym} 800 780 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {follower and replica current} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 780 0 0 {name=MF3 model=pfet_01v8 spiceprefix=X W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 1080 810 1080 830 {lab=level_low}
C {lab_pin.sym} 1080 830 0 0 {name=l90 sig_type=std_logic lab=level_low}
N 1040 780 1020 780 {lab=bias_p}
C {lab_pin.sym} 1020 780 0 0 {name=l91 sig_type=std_logic lab=bias_p}
N 1080 750 1080 730 {lab=VDD}
C {lab_pin.sym} 1080 730 0 0 {name=l92 sig_type=std_logic lab=VDD}
N 1080 780 1120 780 {lab=VDD}
C {lab_pin.sym} 1120 780 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {quarter of the bias diode} 1090 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 780 0 0 {name=MD1 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1400 750 1400 730 {lab=level_low}
C {lab_pin.sym} 1400 730 0 0 {name=l94 sig_type=std_logic lab=level_low}
N 1360 780 1340 780 {lab=level_low}
C {lab_pin.sym} 1340 780 0 0 {name=l95 sig_type=std_logic lab=level_low}
N 1400 810 1400 830 {lab=stack}
C {lab_pin.sym} 1400 830 0 0 {name=l96 sig_type=std_logic lab=stack}
N 1400 780 1440 780 {lab=VSS}
C {lab_pin.sym} 1440 780 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {replica of the lower clamp} 1410 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 780 0 0 {name=MD2 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1720 750 1720 730 {lab=stack}
C {lab_pin.sym} 1720 730 0 0 {name=l98 sig_type=std_logic lab=stack}
N 1680 780 1660 780 {lab=stack}
C {lab_pin.sym} 1660 780 0 0 {name=l99 sig_type=std_logic lab=stack}
N 1720 810 1720 830 {lab=shift}
C {lab_pin.sym} 1720 830 0 0 {name=l100 sig_type=std_logic lab=shift}
N 1720 780 1760 780 {lab=VSS}
C {lab_pin.sym} 1760 780 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {replica of the follower} 1730 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MF4 model=pfet_01v8 spiceprefix=X W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1}
N 120 1070 120 1090 {lab=vcm_up}
C {lab_pin.sym} 120 1090 0 0 {name=l102 sig_type=std_logic lab=vcm_up}
N 80 1040 60 1040 {lab=bias_p}
C {lab_pin.sym} 60 1040 0 0 {name=l103 sig_type=std_logic lab=bias_p}
N 120 1010 120 990 {lab=VDD}
C {lab_pin.sym} 120 990 0 0 {name=l104 sig_type=std_logic lab=VDD}
N 120 1040 160 1040 {lab=VDD}
C {lab_pin.sym} 160 1040 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {1.5x the bias diode} 130 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1040 0 0 {name=MD3 model=nfet_01v8_lvt spiceprefix=X W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 mult=1}
N 440 1010 440 990 {lab=vcm_up}
C {lab_pin.sym} 440 990 0 0 {name=l106 sig_type=std_logic lab=vcm_up}
N 400 1040 380 1040 {lab=vcm_up}
C {lab_pin.sym} 380 1040 0 0 {name=l107 sig_type=std_logic lab=vcm_up}
N 440 1070 440 1090 {lab=up_step}
C {lab_pin.sym} 440 1090 0 0 {name=l108 sig_type=std_logic lab=up_step}
N 440 1040 480 1040 {lab=VSS}
C {lab_pin.sym} 480 1040 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {replica of the follower} 450 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 1040 0 0 {name=RH model=res_high_po spiceprefix=X W=0.35 L=25 mult=1}
N 740 1010 740 990 {lab=up_step}
C {lab_pin.sym} 740 990 0 0 {name=l110 sig_type=std_logic lab=up_step}
N 740 1070 740 1090 {lab=follow}
C {lab_pin.sym} 740 1090 0 0 {name=l111 sig_type=std_logic lab=follow}
N 720 1040 700 1040 {lab=VSS}
C {lab_pin.sym} 700 1040 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {0.27 V above the follower} 770 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1040 0 0 {name=MD4 model=pfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1080 1070 1080 1090 {lab=vcm_up}
C {lab_pin.sym} 1080 1090 0 0 {name=l113 sig_type=std_logic lab=vcm_up}
N 1040 1040 1020 1040 {lab=level_high}
C {lab_pin.sym} 1020 1040 0 0 {name=l114 sig_type=std_logic lab=level_high}
N 1080 1010 1080 990 {lab=level_high}
C {lab_pin.sym} 1080 990 0 0 {name=l115 sig_type=std_logic lab=level_high}
N 1080 1040 1120 1040 {lab=vcm_up}
C {lab_pin.sym} 1120 1040 0 0 {name=l116 sig_type=std_logic lab=vcm_up}
T {replica of the upper clamp} 1090 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1040 0 0 {name=MF5 model=nfet_01v8 spiceprefix=X W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 1400 1010 1400 990 {lab=level_high}
C {lab_pin.sym} 1400 990 0 0 {name=l117 sig_type=std_logic lab=level_high}
N 1360 1040 1340 1040 {lab=vbn_on}
C {lab_pin.sym} 1340 1040 0 0 {name=l118 sig_type=std_logic lab=vbn_on}
N 1400 1070 1400 1090 {lab=VSS}
C {lab_pin.sym} 1400 1090 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 1400 1040 1440 1040 {lab=VSS}
C {lab_pin.sym} 1440 1040 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {half the VBN reference} 1410 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1040 0 0 {name=CK1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1700 1010 1700 990 {lab=level_low}
C {lab_pin.sym} 1700 990 0 0 {name=l121 sig_type=std_logic lab=level_low}
N 1700 1070 1700 1090 {lab=VSS}
C {lab_pin.sym} 1700 1090 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {holds the gate against n2 coupling} 1730 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CK2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 100 1270 100 1250 {lab=level_high}
C {lab_pin.sym} 100 1250 0 0 {name=l123 sig_type=std_logic lab=level_high}
N 100 1330 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {holds the gate against n2 coupling} 130 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1300 0 0 {name=MK1 model=nfet_01v8_lvt spiceprefix=X W=256 L=0.5 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 mult=1}
N 440 1270 440 1250 {lab=VDD}
C {lab_pin.sym} 440 1250 0 0 {name=l125 sig_type=std_logic lab=VDD}
N 400 1300 380 1300 {lab=level_low}
C {lab_pin.sym} 380 1300 0 0 {name=l126 sig_type=std_logic lab=level_low}
N 440 1330 440 1350 {lab=Y3}
C {lab_pin.sym} 440 1350 0 0 {name=l127 sig_type=std_logic lab=Y3}
N 440 1300 480 1300 {lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {lower clamp, on below VCM - 0.27 V} 450 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1300 0 0 {name=MK2 model=pfet_01v8_lvt spiceprefix=X W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 mult=1}
N 760 1330 760 1350 {lab=VSS}
C {lab_pin.sym} 760 1350 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 720 1300 700 1300 {lab=level_high}
C {lab_pin.sym} 700 1300 0 0 {name=l130 sig_type=std_logic lab=level_high}
N 760 1270 760 1250 {lab=Y3}
C {lab_pin.sym} 760 1250 0 0 {name=l131 sig_type=std_logic lab=Y3}
N 760 1300 800 1300 {lab=Y3}
C {lab_pin.sym} 800 1300 0 0 {name=l132 sig_type=std_logic lab=Y3}
T {upper clamp, on above VCM + 0.27 V} 770 1340 0 0 0.15 0.15 {}
