v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_ota.sch : generated from cells/src/aq_ota.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=IT[7]}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IT[6]}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IT[5]}
C {iopin.sym} -200 280 0 0 {name=p8 lab=IT[4]}
C {iopin.sym} -200 320 0 0 {name=p9 lab=IT[3]}
C {iopin.sym} -200 360 0 0 {name=p10 lab=IT[2]}
C {iopin.sym} -200 400 0 0 {name=p11 lab=IT[1]}
C {iopin.sym} -200 440 0 0 {name=p12 lab=IT[0]}
C {iopin.sym} -200 480 0 0 {name=p13 lab=OP}
C {iopin.sym} -200 520 0 0 {name=p14 lab=ON}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MP0 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32}
N 120 -30 120 -50 {lab=drain_p}
C {lab_pin.sym} 120 -50 0 0 {name=l15 sig_type=std_logic lab=drain_p}
N 80 0 60 0 {lab=INP}
C {lab_pin.sym} 60 0 0 0 {name=l16 sig_type=std_logic lab=INP}
N 120 30 120 50 {lab=IT[0]}
C {lab_pin.sym} 120 50 0 0 {name=l17 sig_type=std_logic lab=IT[0]}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {32 units, the DAC base} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MN0 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32}
N 440 -30 440 -50 {lab=drain_n}
C {lab_pin.sym} 440 -50 0 0 {name=l19 sig_type=std_logic lab=drain_n}
N 400 0 380 0 {lab=INN}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=INN}
N 440 30 440 50 {lab=IT[0]}
C {lab_pin.sym} 440 50 0 0 {name=l21 sig_type=std_logic lab=IT[0]}
N 440 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {32 units, the DAC base} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=MP1 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
N 760 -30 760 -50 {lab=drain_p}
C {lab_pin.sym} 760 -50 0 0 {name=l23 sig_type=std_logic lab=drain_p}
N 720 0 700 0 {lab=INP}
C {lab_pin.sym} 700 0 0 0 {name=l24 sig_type=std_logic lab=INP}
N 760 30 760 50 {lab=IT[1]}
C {lab_pin.sym} 760 50 0 0 {name=l25 sig_type=std_logic lab=IT[1]}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {1 unit} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=MN1 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
N 1080 -30 1080 -50 {lab=drain_n}
C {lab_pin.sym} 1080 -50 0 0 {name=l27 sig_type=std_logic lab=drain_n}
N 1040 0 1020 0 {lab=INN}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=INN}
N 1080 30 1080 50 {lab=IT[1]}
C {lab_pin.sym} 1080 50 0 0 {name=l29 sig_type=std_logic lab=IT[1]}
N 1080 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1 unit} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=MP2 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2}
N 1400 -30 1400 -50 {lab=drain_p}
C {lab_pin.sym} 1400 -50 0 0 {name=l31 sig_type=std_logic lab=drain_p}
N 1360 0 1340 0 {lab=INP}
C {lab_pin.sym} 1340 0 0 0 {name=l32 sig_type=std_logic lab=INP}
N 1400 30 1400 50 {lab=IT[2]}
C {lab_pin.sym} 1400 50 0 0 {name=l33 sig_type=std_logic lab=IT[2]}
N 1400 0 1440 0 {lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {2 units} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MN2 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2}
N 1720 -30 1720 -50 {lab=drain_n}
C {lab_pin.sym} 1720 -50 0 0 {name=l35 sig_type=std_logic lab=drain_n}
N 1680 0 1660 0 {lab=INN}
C {lab_pin.sym} 1660 0 0 0 {name=l36 sig_type=std_logic lab=INN}
N 1720 30 1720 50 {lab=IT[2]}
C {lab_pin.sym} 1720 50 0 0 {name=l37 sig_type=std_logic lab=IT[2]}
N 1720 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {2 units} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=MP3 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4}
N 120 230 120 210 {lab=drain_p}
C {lab_pin.sym} 120 210 0 0 {name=l39 sig_type=std_logic lab=drain_p}
N 80 260 60 260 {lab=INP}
C {lab_pin.sym} 60 260 0 0 {name=l40 sig_type=std_logic lab=INP}
N 120 290 120 310 {lab=IT[3]}
C {lab_pin.sym} 120 310 0 0 {name=l41 sig_type=std_logic lab=IT[3]}
N 120 260 160 260 {lab=VSS}
C {lab_pin.sym} 160 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {4 units} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 260 0 0 {name=MN3 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4}
N 440 230 440 210 {lab=drain_n}
C {lab_pin.sym} 440 210 0 0 {name=l43 sig_type=std_logic lab=drain_n}
N 400 260 380 260 {lab=INN}
C {lab_pin.sym} 380 260 0 0 {name=l44 sig_type=std_logic lab=INN}
N 440 290 440 310 {lab=IT[3]}
C {lab_pin.sym} 440 310 0 0 {name=l45 sig_type=std_logic lab=IT[3]}
N 440 260 480 260 {lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {4 units} 450 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 260 0 0 {name=MP4 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8}
N 760 230 760 210 {lab=drain_p}
C {lab_pin.sym} 760 210 0 0 {name=l47 sig_type=std_logic lab=drain_p}
N 720 260 700 260 {lab=INP}
C {lab_pin.sym} 700 260 0 0 {name=l48 sig_type=std_logic lab=INP}
N 760 290 760 310 {lab=IT[4]}
C {lab_pin.sym} 760 310 0 0 {name=l49 sig_type=std_logic lab=IT[4]}
N 760 260 800 260 {lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {8 units} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 260 0 0 {name=MN4 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8}
N 1080 230 1080 210 {lab=drain_n}
C {lab_pin.sym} 1080 210 0 0 {name=l51 sig_type=std_logic lab=drain_n}
N 1040 260 1020 260 {lab=INN}
C {lab_pin.sym} 1020 260 0 0 {name=l52 sig_type=std_logic lab=INN}
N 1080 290 1080 310 {lab=IT[4]}
C {lab_pin.sym} 1080 310 0 0 {name=l53 sig_type=std_logic lab=IT[4]}
N 1080 260 1120 260 {lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {8 units} 1090 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 260 0 0 {name=MP5 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16}
N 1400 230 1400 210 {lab=drain_p}
C {lab_pin.sym} 1400 210 0 0 {name=l55 sig_type=std_logic lab=drain_p}
N 1360 260 1340 260 {lab=INP}
C {lab_pin.sym} 1340 260 0 0 {name=l56 sig_type=std_logic lab=INP}
N 1400 290 1400 310 {lab=IT[5]}
C {lab_pin.sym} 1400 310 0 0 {name=l57 sig_type=std_logic lab=IT[5]}
N 1400 260 1440 260 {lab=VSS}
C {lab_pin.sym} 1440 260 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {16 units} 1410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MN5 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16}
N 1720 230 1720 210 {lab=drain_n}
C {lab_pin.sym} 1720 210 0 0 {name=l59 sig_type=std_logic lab=drain_n}
N 1680 260 1660 260 {lab=INN}
C {lab_pin.sym} 1660 260 0 0 {name=l60 sig_type=std_logic lab=INN}
N 1720 290 1720 310 {lab=IT[5]}
C {lab_pin.sym} 1720 310 0 0 {name=l61 sig_type=std_logic lab=IT[5]}
N 1720 260 1760 260 {lab=VSS}
C {lab_pin.sym} 1760 260 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {16 units} 1730 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MP6 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32}
N 120 490 120 470 {lab=drain_p}
C {lab_pin.sym} 120 470 0 0 {name=l63 sig_type=std_logic lab=drain_p}
N 80 520 60 520 {lab=INP}
C {lab_pin.sym} 60 520 0 0 {name=l64 sig_type=std_logic lab=INP}
N 120 550 120 570 {lab=IT[6]}
C {lab_pin.sym} 120 570 0 0 {name=l65 sig_type=std_logic lab=IT[6]}
N 120 520 160 520 {lab=VSS}
C {lab_pin.sym} 160 520 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {32 units} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 520 0 0 {name=MN6 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32}
N 440 490 440 470 {lab=drain_n}
C {lab_pin.sym} 440 470 0 0 {name=l67 sig_type=std_logic lab=drain_n}
N 400 520 380 520 {lab=INN}
C {lab_pin.sym} 380 520 0 0 {name=l68 sig_type=std_logic lab=INN}
N 440 550 440 570 {lab=IT[6]}
C {lab_pin.sym} 440 570 0 0 {name=l69 sig_type=std_logic lab=IT[6]}
N 440 520 480 520 {lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {32 units} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 520 0 0 {name=MP7 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64}
N 760 490 760 470 {lab=drain_p}
C {lab_pin.sym} 760 470 0 0 {name=l71 sig_type=std_logic lab=drain_p}
N 720 520 700 520 {lab=INP}
C {lab_pin.sym} 700 520 0 0 {name=l72 sig_type=std_logic lab=INP}
N 760 550 760 570 {lab=IT[7]}
C {lab_pin.sym} 760 570 0 0 {name=l73 sig_type=std_logic lab=IT[7]}
N 760 520 800 520 {lab=VSS}
C {lab_pin.sym} 800 520 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {64 units} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 520 0 0 {name=MN7 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64}
N 1080 490 1080 470 {lab=drain_n}
C {lab_pin.sym} 1080 470 0 0 {name=l75 sig_type=std_logic lab=drain_n}
N 1040 520 1020 520 {lab=INN}
C {lab_pin.sym} 1020 520 0 0 {name=l76 sig_type=std_logic lab=INN}
N 1080 550 1080 570 {lab=IT[7]}
C {lab_pin.sym} 1080 570 0 0 {name=l77 sig_type=std_logic lab=IT[7]}
N 1080 520 1120 520 {lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {64 units} 1090 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 520 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6}
N 1400 550 1400 570 {lab=drain_p}
C {lab_pin.sym} 1400 570 0 0 {name=l79 sig_type=std_logic lab=drain_p}
N 1360 520 1340 520 {lab=drain_p}
C {lab_pin.sym} 1340 520 0 0 {name=l80 sig_type=std_logic lab=drain_p}
N 1400 490 1400 470 {lab=VDD}
C {lab_pin.sym} 1400 470 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 1400 520 1440 520 {lab=VDD}
C {lab_pin.sym} 1440 520 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {load of the P half, moderate inversion at 100 uA} 1410 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=6}
N 1720 550 1720 570 {lab=load_mn}
C {lab_pin.sym} 1720 570 0 0 {name=l83 sig_type=std_logic lab=load_mn}
N 1680 520 1660 520 {lab=load_gn}
C {lab_pin.sym} 1660 520 0 0 {name=l84 sig_type=std_logic lab=load_gn}
N 1720 490 1720 470 {lab=VDD}
C {lab_pin.sym} 1720 470 0 0 {name=l85 sig_type=std_logic lab=VDD}
N 1720 520 1760 520 {lab=VDD}
C {lab_pin.sym} 1760 520 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {load of the N half, moderate inversion at 100 uA, short for speed} 1730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 780 0 0 {name=MLC2 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=12}
N 120 810 120 830 {lab=load_gn}
C {lab_pin.sym} 120 830 0 0 {name=l87 sig_type=std_logic lab=load_gn}
N 80 780 60 780 {lab=drain_n}
C {lab_pin.sym} 60 780 0 0 {name=l88 sig_type=std_logic lab=drain_n}
N 120 750 120 730 {lab=load_mn}
C {lab_pin.sym} 120 730 0 0 {name=l89 sig_type=std_logic lab=load_mn}
N 120 780 160 780 {lab=VDD}
C {lab_pin.sym} 160 780 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {diode cascode, twice the load for drain margin} 130 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=RD2 model=res_high_po spiceprefix=X W=0.35 L=0.9 mult=1}
N 420 750 420 730 {lab=load_gn}
C {lab_pin.sym} 420 730 0 0 {name=l91 sig_type=std_logic lab=load_gn}
N 420 810 420 830 {lab=drain_n}
C {lab_pin.sym} 420 830 0 0 {name=l92 sig_type=std_logic lab=drain_n}
N 400 780 380 780 {lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {cascode margin, about 0.13 V at 100 uA} 450 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 780 0 0 {name=MS1 model=pfet_01v8_lvt spiceprefix=X W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6}
N 760 810 760 830 {lab=OP}
C {lab_pin.sym} 760 830 0 0 {name=l94 sig_type=std_logic lab=OP}
N 720 780 700 780 {lab=drain_p}
C {lab_pin.sym} 700 780 0 0 {name=l95 sig_type=std_logic lab=drain_p}
N 760 750 760 730 {lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l96 sig_type=std_logic lab=VDD}
N 760 780 800 780 {lab=VDD}
C {lab_pin.sym} 800 780 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {OP source, 1:1 with the P load} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 780 0 0 {name=MS2 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=6}
N 1080 810 1080 830 {lab=on_mid}
C {lab_pin.sym} 1080 830 0 0 {name=l98 sig_type=std_logic lab=on_mid}
N 1040 780 1020 780 {lab=load_gn}
C {lab_pin.sym} 1020 780 0 0 {name=l99 sig_type=std_logic lab=load_gn}
N 1080 750 1080 730 {lab=VDD}
C {lab_pin.sym} 1080 730 0 0 {name=l100 sig_type=std_logic lab=VDD}
N 1080 780 1120 780 {lab=VDD}
C {lab_pin.sym} 1120 780 0 0 {name=l101 sig_type=std_logic lab=VDD}
T {ON source, 1:1 with the N load} 1090 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 780 0 0 {name=MSC2 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=12}
N 1400 810 1400 830 {lab=ON}
C {lab_pin.sym} 1400 830 0 0 {name=l102 sig_type=std_logic lab=ON}
N 1360 780 1340 780 {lab=drain_n}
C {lab_pin.sym} 1340 780 0 0 {name=l103 sig_type=std_logic lab=drain_n}
N 1400 750 1400 730 {lab=on_mid}
C {lab_pin.sym} 1400 730 0 0 {name=l104 sig_type=std_logic lab=on_mid}
N 1400 780 1440 780 {lab=VDD}
C {lab_pin.sym} 1440 780 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {ON cascode, n1 lossless} 1410 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 780 0 0 {name=MS3 model=pfet_01v8_lvt spiceprefix=X W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6}
N 1720 810 1720 830 {lab=feed_p}
C {lab_pin.sym} 1720 830 0 0 {name=l106 sig_type=std_logic lab=feed_p}
N 1680 780 1660 780 {lab=drain_p}
C {lab_pin.sym} 1660 780 0 0 {name=l107 sig_type=std_logic lab=drain_p}
N 1720 750 1720 730 {lab=VDD}
C {lab_pin.sym} 1720 730 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1720 780 1760 780 {lab=VDD}
C {lab_pin.sym} 1760 780 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {P copy for the ON sink, 1:1} 1730 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1040 0 0 {name=MSC3 model=pfet_01v8_lvt spiceprefix=X W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6}
N 120 1070 120 1090 {lab=bias_p}
C {lab_pin.sym} 120 1090 0 0 {name=l110 sig_type=std_logic lab=bias_p}
N 80 1040 60 1040 {lab=casc_p}
C {lab_pin.sym} 60 1040 0 0 {name=l111 sig_type=std_logic lab=casc_p}
N 120 1010 120 990 {lab=feed_p}
C {lab_pin.sym} 120 990 0 0 {name=l112 sig_type=std_logic lab=feed_p}
N 120 1040 160 1040 {lab=VDD}
C {lab_pin.sym} 160 1040 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {ON feed cascode, gate one NMOS VGS below the P diode} 130 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1040 0 0 {name=MF1 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 440 1010 440 990 {lab=VDD}
C {lab_pin.sym} 440 990 0 0 {name=l114 sig_type=std_logic lab=VDD}
N 400 1040 380 1040 {lab=drain_p}
C {lab_pin.sym} 380 1040 0 0 {name=l115 sig_type=std_logic lab=drain_p}
N 440 1070 440 1090 {lab=casc_p}
C {lab_pin.sym} 440 1090 0 0 {name=l116 sig_type=std_logic lab=casc_p}
N 440 1040 480 1040 {lab=VSS}
C {lab_pin.sym} 480 1040 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {level shift, wide for a low VGS} 450 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1040 0 0 {name=MF2 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
N 760 1010 760 990 {lab=casc_p}
C {lab_pin.sym} 760 990 0 0 {name=l118 sig_type=std_logic lab=casc_p}
N 720 1040 700 1040 {lab=tail_copy}
C {lab_pin.sym} 700 1040 0 0 {name=l119 sig_type=std_logic lab=tail_copy}
N 760 1070 760 1090 {lab=VSS}
C {lab_pin.sym} 760 1090 0 0 {name=l120 sig_type=std_logic lab=VSS}
N 760 1040 800 1040 {lab=VSS}
C {lab_pin.sym} 800 1040 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {level shift sink, I_tail / 16} 770 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1040 0 0 {name=MS4 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=6}
N 1080 1070 1080 1090 {lab=copy_mn}
C {lab_pin.sym} 1080 1090 0 0 {name=l122 sig_type=std_logic lab=copy_mn}
N 1040 1040 1020 1040 {lab=load_gn}
C {lab_pin.sym} 1020 1040 0 0 {name=l123 sig_type=std_logic lab=load_gn}
N 1080 1010 1080 990 {lab=VDD}
C {lab_pin.sym} 1080 990 0 0 {name=l124 sig_type=std_logic lab=VDD}
N 1080 1040 1120 1040 {lab=VDD}
C {lab_pin.sym} 1120 1040 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {N copy for the OP sink, 1:1} 1090 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1040 0 0 {name=MSC4 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=12}
N 1400 1070 1400 1090 {lab=bias_n}
C {lab_pin.sym} 1400 1090 0 0 {name=l126 sig_type=std_logic lab=bias_n}
N 1360 1040 1340 1040 {lab=drain_n}
C {lab_pin.sym} 1340 1040 0 0 {name=l127 sig_type=std_logic lab=drain_n}
N 1400 1010 1400 990 {lab=copy_mn}
C {lab_pin.sym} 1400 990 0 0 {name=l128 sig_type=std_logic lab=copy_mn}
N 1400 1040 1440 1040 {lab=VDD}
C {lab_pin.sym} 1440 1040 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {N copy cascode} 1410 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1040 0 0 {name=RB1 model=res_high_po spiceprefix=X W=0.35 L=2.6 mult=1}
N 1700 1010 1700 990 {lab=bias_p}
C {lab_pin.sym} 1700 990 0 0 {name=l130 sig_type=std_logic lab=bias_p}
N 1700 1070 1700 1090 {lab=gate_p}
C {lab_pin.sym} 1700 1090 0 0 {name=l131 sig_type=std_logic lab=gate_p}
N 1680 1040 1660 1040 {lab=VSS}
C {lab_pin.sym} 1660 1040 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {cascode margin, about 0.25 V at 100 uA} 1730 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=MC1 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4}
N 120 1270 120 1250 {lab=gate_p}
C {lab_pin.sym} 120 1250 0 0 {name=l133 sig_type=std_logic lab=gate_p}
N 80 1300 60 1300 {lab=bias_p}
C {lab_pin.sym} 60 1300 0 0 {name=l134 sig_type=std_logic lab=bias_p}
N 120 1330 120 1350 {lab=mid_p}
C {lab_pin.sym} 120 1350 0 0 {name=l135 sig_type=std_logic lab=mid_p}
N 120 1300 160 1300 {lab=VSS}
C {lab_pin.sym} 160 1300 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {diode cascode, 1:1 with the sink cascode, twice the sink for drain margin} 130 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1300 0 0 {name=MM1 model=nfet_01v8_lvt spiceprefix=X W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2}
N 440 1270 440 1250 {lab=mid_p}
C {lab_pin.sym} 440 1250 0 0 {name=l137 sig_type=std_logic lab=mid_p}
N 400 1300 380 1300 {lab=gate_p}
C {lab_pin.sym} 380 1300 0 0 {name=l138 sig_type=std_logic lab=gate_p}
N 440 1330 440 1350 {lab=VSS}
C {lab_pin.sym} 440 1350 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 440 1300 480 1300 {lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {diode, 0.16 V saturation at 100 uA} 450 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1300 0 0 {name=MC2 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4}
N 760 1270 760 1250 {lab=ON}
C {lab_pin.sym} 760 1250 0 0 {name=l141 sig_type=std_logic lab=ON}
N 720 1300 700 1300 {lab=bias_p}
C {lab_pin.sym} 700 1300 0 0 {name=l142 sig_type=std_logic lab=bias_p}
N 760 1330 760 1350 {lab=sink_on}
C {lab_pin.sym} 760 1350 0 0 {name=l143 sig_type=std_logic lab=sink_on}
N 760 1300 800 1300 {lab=VSS}
C {lab_pin.sym} 800 1300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {ON sink cascode, twice the sink} 770 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1300 0 0 {name=MM2 model=nfet_01v8_lvt spiceprefix=X W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2}
N 1080 1270 1080 1250 {lab=sink_on}
C {lab_pin.sym} 1080 1250 0 0 {name=l145 sig_type=std_logic lab=sink_on}
N 1040 1300 1020 1300 {lab=gate_p}
C {lab_pin.sym} 1020 1300 0 0 {name=l146 sig_type=std_logic lab=gate_p}
N 1080 1330 1080 1350 {lab=VSS}
C {lab_pin.sym} 1080 1350 0 0 {name=l147 sig_type=std_logic lab=VSS}
N 1080 1300 1120 1300 {lab=VSS}
C {lab_pin.sym} 1120 1300 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {ON sink, 1:1 with the diode} 1090 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1380 1300 0 0 {name=RB2 model=res_high_po spiceprefix=X W=0.35 L=2.6 mult=1}
N 1380 1270 1380 1250 {lab=bias_n}
C {lab_pin.sym} 1380 1250 0 0 {name=l149 sig_type=std_logic lab=bias_n}
N 1380 1330 1380 1350 {lab=gate_n}
C {lab_pin.sym} 1380 1350 0 0 {name=l150 sig_type=std_logic lab=gate_n}
N 1360 1300 1340 1300 {lab=VSS}
C {lab_pin.sym} 1340 1300 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {cascode margin, about 0.25 V at 100 uA} 1410 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=MC3 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4}
N 1720 1270 1720 1250 {lab=gate_n}
C {lab_pin.sym} 1720 1250 0 0 {name=l152 sig_type=std_logic lab=gate_n}
N 1680 1300 1660 1300 {lab=bias_n}
C {lab_pin.sym} 1660 1300 0 0 {name=l153 sig_type=std_logic lab=bias_n}
N 1720 1330 1720 1350 {lab=mid_n}
C {lab_pin.sym} 1720 1350 0 0 {name=l154 sig_type=std_logic lab=mid_n}
N 1720 1300 1760 1300 {lab=VSS}
C {lab_pin.sym} 1760 1300 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {diode cascode, 1:1 with the sink cascode, twice the sink for drain margin} 1730 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1560 0 0 {name=MM3 model=nfet_01v8_lvt spiceprefix=X W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2}
N 120 1530 120 1510 {lab=mid_n}
C {lab_pin.sym} 120 1510 0 0 {name=l156 sig_type=std_logic lab=mid_n}
N 80 1560 60 1560 {lab=gate_n}
C {lab_pin.sym} 60 1560 0 0 {name=l157 sig_type=std_logic lab=gate_n}
N 120 1590 120 1610 {lab=VSS}
C {lab_pin.sym} 120 1610 0 0 {name=l158 sig_type=std_logic lab=VSS}
N 120 1560 160 1560 {lab=VSS}
C {lab_pin.sym} 160 1560 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {diode, 0.16 V saturation at 100 uA} 130 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1560 0 0 {name=MC4 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4}
N 440 1530 440 1510 {lab=OP}
C {lab_pin.sym} 440 1510 0 0 {name=l160 sig_type=std_logic lab=OP}
N 400 1560 380 1560 {lab=bias_n}
C {lab_pin.sym} 380 1560 0 0 {name=l161 sig_type=std_logic lab=bias_n}
N 440 1590 440 1610 {lab=sink_op}
C {lab_pin.sym} 440 1610 0 0 {name=l162 sig_type=std_logic lab=sink_op}
N 440 1560 480 1560 {lab=VSS}
C {lab_pin.sym} 480 1560 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {OP sink cascode, twice the sink} 450 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1560 0 0 {name=MM4 model=nfet_01v8_lvt spiceprefix=X W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2}
N 760 1530 760 1510 {lab=sink_op}
C {lab_pin.sym} 760 1510 0 0 {name=l164 sig_type=std_logic lab=sink_op}
N 720 1560 700 1560 {lab=gate_n}
C {lab_pin.sym} 700 1560 0 0 {name=l165 sig_type=std_logic lab=gate_n}
N 760 1590 760 1610 {lab=VSS}
C {lab_pin.sym} 760 1610 0 0 {name=l166 sig_type=std_logic lab=VSS}
N 760 1560 800 1560 {lab=VSS}
C {lab_pin.sym} 800 1560 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {OP sink, 1:1 with the diode} 770 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1560 0 0 {name=CF1 model=cap_mim_m3_1 spiceprefix=X W=22.63 L=22.63 MF=1}
N 1060 1530 1060 1510 {lab=load_gn}
C {lab_pin.sym} 1060 1510 0 0 {name=l168 sig_type=std_logic lab=load_gn}
N 1060 1590 1060 1610 {lab=INP}
C {lab_pin.sym} 1060 1610 0 0 {name=l169 sig_type=std_logic lab=INP}
T {side, so the lead is two halves.} 1090 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1560 0 0 {name=CF2 model=cap_mim_m3_1 spiceprefix=X W=22.63 L=22.63 MF=1}
N 1380 1530 1380 1510 {lab=load_gn}
C {lab_pin.sym} 1380 1510 0 0 {name=l170 sig_type=std_logic lab=load_gn}
N 1380 1590 1380 1610 {lab=INP}
C {lab_pin.sym} 1380 1610 0 0 {name=l171 sig_type=std_logic lab=INP}
T {second half of the lead} 1410 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1560 0 0 {name=MQ1 model=pfet_01v8_lvt spiceprefix=X W=15 L=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1}
N 1720 1590 1720 1610 {lab=tail_top}
C {lab_pin.sym} 1720 1610 0 0 {name=l172 sig_type=std_logic lab=tail_top}
N 1680 1560 1660 1560 {lab=drain_p}
C {lab_pin.sym} 1660 1560 0 0 {name=l173 sig_type=std_logic lab=drain_p}
N 1720 1530 1720 1510 {lab=VDD}
C {lab_pin.sym} 1720 1510 0 0 {name=l174 sig_type=std_logic lab=VDD}
N 1720 1560 1760 1560 {lab=VDD}
C {lab_pin.sym} 1760 1560 0 0 {name=l175 sig_type=std_logic lab=VDD}
T {copy of the P load} 1730 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1820 0 0 {name=MQ2 model=pfet_01v8_lvt spiceprefix=X W=10.5 L=0.35 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 mult=1}
N 120 1850 120 1870 {lab=tail_top}
C {lab_pin.sym} 120 1870 0 0 {name=l176 sig_type=std_logic lab=tail_top}
N 80 1820 60 1820 {lab=load_gn}
C {lab_pin.sym} 60 1820 0 0 {name=l177 sig_type=std_logic lab=load_gn}
N 120 1790 120 1770 {lab=VDD}
C {lab_pin.sym} 120 1770 0 0 {name=l178 sig_type=std_logic lab=VDD}
N 120 1820 160 1820 {lab=VDD}
C {lab_pin.sym} 160 1820 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {copy of the N load} 130 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1820 0 0 {name=MQ5 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 440 1790 440 1770 {lab=tail_top}
C {lab_pin.sym} 440 1770 0 0 {name=l180 sig_type=std_logic lab=tail_top}
N 400 1820 380 1820 {lab=tail_top}
C {lab_pin.sym} 380 1820 0 0 {name=l181 sig_type=std_logic lab=tail_top}
N 440 1850 440 1870 {lab=tail_copy}
C {lab_pin.sym} 440 1870 0 0 {name=l182 sig_type=std_logic lab=tail_copy}
N 440 1820 480 1820 {lab=VSS}
C {lab_pin.sym} 480 1820 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {replica of the lower clamp replica} 450 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1820 0 0 {name=MQ3 model=nfet_01v8 spiceprefix=X W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 760 1790 760 1770 {lab=tail_copy}
C {lab_pin.sym} 760 1770 0 0 {name=l184 sig_type=std_logic lab=tail_copy}
N 720 1820 700 1820 {lab=tail_copy}
C {lab_pin.sym} 700 1820 0 0 {name=l185 sig_type=std_logic lab=tail_copy}
N 760 1850 760 1870 {lab=VSS}
C {lab_pin.sym} 760 1870 0 0 {name=l186 sig_type=std_logic lab=VSS}
N 760 1820 800 1820 {lab=VSS}
C {lab_pin.sym} 800 1820 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {tail share diode, I_tail / 8} 770 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1820 0 0 {name=MQ4 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
N 1080 1790 1080 1770 {lab=amp_tail}
C {lab_pin.sym} 1080 1770 0 0 {name=l188 sig_type=std_logic lab=amp_tail}
N 1040 1820 1020 1820 {lab=tail_copy}
C {lab_pin.sym} 1020 1820 0 0 {name=l189 sig_type=std_logic lab=tail_copy}
N 1080 1850 1080 1870 {lab=VSS}
C {lab_pin.sym} 1080 1870 0 0 {name=l190 sig_type=std_logic lab=VSS}
N 1080 1820 1120 1820 {lab=VSS}
C {lab_pin.sym} 1120 1820 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {half share, ladder amplifier} 1090 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1820 0 0 {name=MA1 model=nfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 1400 1790 1400 1770 {lab=amp_out}
C {lab_pin.sym} 1400 1770 0 0 {name=l192 sig_type=std_logic lab=amp_out}
N 1360 1820 1340 1820 {lab=INN}
C {lab_pin.sym} 1340 1820 0 0 {name=l193 sig_type=std_logic lab=INN}
N 1400 1850 1400 1870 {lab=amp_tail}
C {lab_pin.sym} 1400 1870 0 0 {name=l194 sig_type=std_logic lab=amp_tail}
N 1400 1820 1440 1820 {lab=VSS}
C {lab_pin.sym} 1440 1820 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {senses VCM} 1410 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1820 0 0 {name=MA2 model=nfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 1720 1790 1720 1770 {lab=amp_mirror}
C {lab_pin.sym} 1720 1770 0 0 {name=l196 sig_type=std_logic lab=amp_mirror}
N 1680 1820 1660 1820 {lab=ladder_mid}
C {lab_pin.sym} 1660 1820 0 0 {name=l197 sig_type=std_logic lab=ladder_mid}
N 1720 1850 1720 1870 {lab=amp_tail}
C {lab_pin.sym} 1720 1870 0 0 {name=l198 sig_type=std_logic lab=amp_tail}
N 1720 1820 1760 1820 {lab=VSS}
C {lab_pin.sym} 1760 1820 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {senses the ladder midpoint} 1730 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2080 0 0 {name=MA3 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 120 2110 120 2130 {lab=amp_mirror}
C {lab_pin.sym} 120 2130 0 0 {name=l200 sig_type=std_logic lab=amp_mirror}
N 80 2080 60 2080 {lab=amp_mirror}
C {lab_pin.sym} 60 2080 0 0 {name=l201 sig_type=std_logic lab=amp_mirror}
N 120 2050 120 2030 {lab=VDD}
C {lab_pin.sym} 120 2030 0 0 {name=l202 sig_type=std_logic lab=VDD}
N 120 2080 160 2080 {lab=VDD}
C {lab_pin.sym} 160 2080 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {mirror load} 130 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 0 0 {name=MA4 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 440 2110 440 2130 {lab=amp_out}
C {lab_pin.sym} 440 2130 0 0 {name=l204 sig_type=std_logic lab=amp_out}
N 400 2080 380 2080 {lab=amp_mirror}
C {lab_pin.sym} 380 2080 0 0 {name=l205 sig_type=std_logic lab=amp_mirror}
N 440 2050 440 2030 {lab=VDD}
C {lab_pin.sym} 440 2030 0 0 {name=l206 sig_type=std_logic lab=VDD}
N 440 2080 480 2080 {lab=VDD}
C {lab_pin.sym} 480 2080 0 0 {name=l207 sig_type=std_logic lab=VDD}
T {mirror load} 450 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2080 0 0 {name=CA model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
N 740 2050 740 2030 {lab=amp_out}
C {lab_pin.sym} 740 2030 0 0 {name=l208 sig_type=std_logic lab=amp_out}
N 740 2110 740 2130 {lab=VSS}
C {lab_pin.sym} 740 2130 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {dominant pole of the ladder loop} 770 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2080 0 0 {name=MA5 model=pfet_01v8_lvt spiceprefix=X W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=4}
N 1080 2110 1080 2130 {lab=ladder_top}
C {lab_pin.sym} 1080 2130 0 0 {name=l210 sig_type=std_logic lab=ladder_top}
N 1040 2080 1020 2080 {lab=amp_out}
C {lab_pin.sym} 1020 2080 0 0 {name=l211 sig_type=std_logic lab=amp_out}
N 1080 2050 1080 2030 {lab=VDD}
C {lab_pin.sym} 1080 2030 0 0 {name=l212 sig_type=std_logic lab=VDD}
N 1080 2080 1120 2080 {lab=VDD}
C {lab_pin.sym} 1120 2080 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {ladder and upper replica supply, up to 60 uA in 0.2 V} 1090 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1380 2080 0 0 {name=RL1 model=res_high_po spiceprefix=X W=0.35 L=25 mult=1}
N 1380 2050 1380 2030 {lab=ladder_top}
C {lab_pin.sym} 1380 2030 0 0 {name=l214 sig_type=std_logic lab=ladder_top}
N 1380 2110 1380 2130 {lab=ladder_mid}
C {lab_pin.sym} 1380 2130 0 0 {name=l215 sig_type=std_logic lab=ladder_mid}
N 1360 2080 1340 2080 {lab=VSS}
C {lab_pin.sym} 1340 2080 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {upper knee, 0.30 x VCM above the midpoint} 1410 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2080 0 0 {name=RL2 model=res_high_po spiceprefix=X W=0.35 L=25 mult=1}
N 1700 2050 1700 2030 {lab=ladder_mid}
C {lab_pin.sym} 1700 2030 0 0 {name=l217 sig_type=std_logic lab=ladder_mid}
N 1700 2110 1700 2130 {lab=ladder_low}
C {lab_pin.sym} 1700 2130 0 0 {name=l218 sig_type=std_logic lab=ladder_low}
N 1680 2080 1660 2080 {lab=VSS}
C {lab_pin.sym} 1660 2080 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {lower knee, 0.30 x VCM below the midpoint} 1730 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 100 2340 0 0 {name=RL3 model=res_high_po spiceprefix=X W=0.35 L=59.5 mult=1}
N 100 2310 100 2290 {lab=ladder_low}
C {lab_pin.sym} 100 2290 0 0 {name=l220 sig_type=std_logic lab=ladder_low}
N 100 2370 100 2390 {lab=VSS}
C {lab_pin.sym} 100 2390 0 0 {name=l221 sig_type=std_logic lab=VSS}
N 80 2340 60 2340 {lab=VSS}
C {lab_pin.sym} 60 2340 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {ladder foot, midpoint held at VCM} 130 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2340 0 0 {name=MR1 model=pfet_01v8_lvt spiceprefix=X W=15 L=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1}
N 440 2370 440 2390 {lab=level_low}
C {lab_pin.sym} 440 2390 0 0 {name=l223 sig_type=std_logic lab=level_low}
N 400 2340 380 2340 {lab=drain_p}
C {lab_pin.sym} 380 2340 0 0 {name=l224 sig_type=std_logic lab=drain_p}
N 440 2310 440 2290 {lab=VDD}
C {lab_pin.sym} 440 2290 0 0 {name=l225 sig_type=std_logic lab=VDD}
N 440 2340 480 2340 {lab=VDD}
C {lab_pin.sym} 480 2340 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {replica current, P share} 450 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2340 0 0 {name=MR2 model=pfet_01v8_lvt spiceprefix=X W=10.5 L=0.35 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 mult=1}
N 760 2370 760 2390 {lab=level_low}
C {lab_pin.sym} 760 2390 0 0 {name=l227 sig_type=std_logic lab=level_low}
N 720 2340 700 2340 {lab=load_gn}
C {lab_pin.sym} 700 2340 0 0 {name=l228 sig_type=std_logic lab=load_gn}
N 760 2310 760 2290 {lab=VDD}
C {lab_pin.sym} 760 2290 0 0 {name=l229 sig_type=std_logic lab=VDD}
N 760 2340 800 2340 {lab=VDD}
C {lab_pin.sym} 800 2340 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {replica current, N share} 770 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2340 0 0 {name=MR3 model=nfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1080 2310 1080 2290 {lab=level_low}
C {lab_pin.sym} 1080 2290 0 0 {name=l231 sig_type=std_logic lab=level_low}
N 1040 2340 1020 2340 {lab=level_low}
C {lab_pin.sym} 1020 2340 0 0 {name=l232 sig_type=std_logic lab=level_low}
N 1080 2370 1080 2390 {lab=ladder_low}
C {lab_pin.sym} 1080 2390 0 0 {name=l233 sig_type=std_logic lab=ladder_low}
N 1080 2340 1120 2340 {lab=VSS}
C {lab_pin.sym} 1120 2340 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {replica of the lower clamp, 1/8 of its width} 1090 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2340 0 0 {name=MR4 model=nfet_01v8 spiceprefix=X W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 1400 2310 1400 2290 {lab=ladder_low}
C {lab_pin.sym} 1400 2290 0 0 {name=l235 sig_type=std_logic lab=ladder_low}
N 1360 2340 1340 2340 {lab=tail_copy}
C {lab_pin.sym} 1340 2340 0 0 {name=l236 sig_type=std_logic lab=tail_copy}
N 1400 2370 1400 2390 {lab=VSS}
C {lab_pin.sym} 1400 2390 0 0 {name=l237 sig_type=std_logic lab=VSS}
N 1400 2340 1440 2340 {lab=VSS}
C {lab_pin.sym} 1440 2340 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {takes the replica current back out of the ladder} 1410 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2340 0 0 {name=MR5 model=pfet_01v8_lvt spiceprefix=X W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1720 2370 1720 2390 {lab=level_high}
C {lab_pin.sym} 1720 2390 0 0 {name=l239 sig_type=std_logic lab=level_high}
N 1680 2340 1660 2340 {lab=level_high}
C {lab_pin.sym} 1660 2340 0 0 {name=l240 sig_type=std_logic lab=level_high}
N 1720 2310 1720 2290 {lab=ladder_top}
C {lab_pin.sym} 1720 2290 0 0 {name=l241 sig_type=std_logic lab=ladder_top}
N 1720 2340 1760 2340 {lab=VDD}
C {lab_pin.sym} 1760 2340 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {replica of the upper clamp, 1/8 of its width} 1730 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2600 0 0 {name=MR6 model=nfet_01v8 spiceprefix=X W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
N 120 2570 120 2550 {lab=level_high}
C {lab_pin.sym} 120 2550 0 0 {name=l243 sig_type=std_logic lab=level_high}
N 80 2600 60 2600 {lab=tail_copy}
C {lab_pin.sym} 60 2600 0 0 {name=l244 sig_type=std_logic lab=tail_copy}
N 120 2630 120 2650 {lab=VSS}
C {lab_pin.sym} 120 2650 0 0 {name=l245 sig_type=std_logic lab=VSS}
N 120 2600 160 2600 {lab=VSS}
C {lab_pin.sym} 160 2600 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {tail share sink, I_tail / 8} 130 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2600 0 0 {name=CK1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 420 2570 420 2550 {lab=level_low}
C {lab_pin.sym} 420 2550 0 0 {name=l247 sig_type=std_logic lab=level_low}
N 420 2630 420 2650 {lab=VSS}
C {lab_pin.sym} 420 2650 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {holds the gate against n2 coupling} 450 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2600 0 0 {name=CK2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 740 2570 740 2550 {lab=level_high}
C {lab_pin.sym} 740 2550 0 0 {name=l249 sig_type=std_logic lab=level_high}
N 740 2630 740 2650 {lab=VSS}
C {lab_pin.sym} 740 2650 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {holds the gate against n2 coupling} 770 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2600 0 0 {name=MK1 model=nfet_01v8_lvt spiceprefix=X W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 mult=1}
N 1080 2570 1080 2550 {lab=VDD}
C {lab_pin.sym} 1080 2550 0 0 {name=l251 sig_type=std_logic lab=VDD}
N 1040 2600 1020 2600 {lab=level_low}
C {lab_pin.sym} 1020 2600 0 0 {name=l252 sig_type=std_logic lab=level_low}
N 1080 2630 1080 2650 {lab=OP}
C {lab_pin.sym} 1080 2650 0 0 {name=l253 sig_type=std_logic lab=OP}
N 1080 2600 1120 2600 {lab=VSS}
C {lab_pin.sym} 1120 2600 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {lower clamp, strength follows the tail} 1090 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2600 0 0 {name=MK2 model=pfet_01v8_lvt spiceprefix=X W=128 L=0.5 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 mult=1}
N 1400 2630 1400 2650 {lab=VSS}
C {lab_pin.sym} 1400 2650 0 0 {name=l255 sig_type=std_logic lab=VSS}
N 1360 2600 1340 2600 {lab=level_high}
C {lab_pin.sym} 1340 2600 0 0 {name=l256 sig_type=std_logic lab=level_high}
N 1400 2570 1400 2550 {lab=OP}
C {lab_pin.sym} 1400 2550 0 0 {name=l257 sig_type=std_logic lab=OP}
N 1400 2600 1440 2600 {lab=VDD}
C {lab_pin.sym} 1440 2600 0 0 {name=l258 sig_type=std_logic lab=VDD}
T {upper clamp, bulk on VDD for a sharper knee} 1410 2640 0 0 0.15 0.15 {}
