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
