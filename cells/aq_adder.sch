v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_adder.sch : generated from cells/src/aq_adder.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=Y1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=Y2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=Y3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=W}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 mult=1}
N 120 -30 120 -50 {lab=tail_a}
C {lab_pin.sym} 120 -50 0 0 {name=l8 sig_type=std_logic lab=tail_a}
N 80 0 60 0 {lab=VBN}
C {lab_pin.sym} 60 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 120 30 120 50 {lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {half tail of pair A, 64 uA, long for low 1/f} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 mult=1}
N 440 -30 440 -50 {lab=tail_c}
C {lab_pin.sym} 440 -50 0 0 {name=l12 sig_type=std_logic lab=tail_c}
N 400 0 380 0 {lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=VBN}
N 440 30 440 50 {lab=VSS}
C {lab_pin.sym} 440 50 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {half tail of pair A, 64 uA, long for low 1/f} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 mult=1}
N 760 -30 760 -50 {lab=tail_b}
C {lab_pin.sym} 760 -50 0 0 {name=l16 sig_type=std_logic lab=tail_b}
N 720 0 700 0 {lab=VBN}
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 760 30 760 50 {lab=VSS}
C {lab_pin.sym} 760 50 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {half tail of pair B, 64 uA, long for low 1/f} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=34 L=4 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 mult=1}
N 1080 -30 1080 -50 {lab=tail_d}
C {lab_pin.sym} 1080 -50 0 0 {name=l20 sig_type=std_logic lab=tail_d}
N 1040 0 1020 0 {lab=VBN}
C {lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 1080 30 1080 50 {lab=VSS}
C {lab_pin.sym} 1080 50 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1080 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {half tail of pair B, 64 uA, long for low 1/f} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 1400 -30 1400 -50 {lab=out_a}
C {lab_pin.sym} 1400 -50 0 0 {name=l24 sig_type=std_logic lab=out_a}
N 1360 0 1340 0 {lab=Y1}
C {lab_pin.sym} 1340 0 0 0 {name=l25 sig_type=std_logic lab=Y1}
N 1400 30 1400 50 {lab=tail_a}
C {lab_pin.sym} 1400 50 0 0 {name=l26 sig_type=std_logic lab=tail_a}
N 1400 0 1440 0 {lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {pair A, wide so the tails sit high} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 1720 -30 1720 -50 {lab=out_b}
C {lab_pin.sym} 1720 -50 0 0 {name=l28 sig_type=std_logic lab=out_b}
N 1680 0 1660 0 {lab=Y2}
C {lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=Y2}
N 1720 30 1720 50 {lab=tail_c}
C {lab_pin.sym} 1720 50 0 0 {name=l30 sig_type=std_logic lab=tail_c}
N 1720 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {pair A, wide so the tails sit high} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 120 230 120 210 {lab=out_a}
C {lab_pin.sym} 120 210 0 0 {name=l32 sig_type=std_logic lab=out_a}
N 80 260 60 260 {lab=Y3}
C {lab_pin.sym} 60 260 0 0 {name=l33 sig_type=std_logic lab=Y3}
N 120 290 120 310 {lab=tail_b}
C {lab_pin.sym} 120 310 0 0 {name=l34 sig_type=std_logic lab=tail_b}
N 120 260 160 260 {lab=VSS}
C {lab_pin.sym} 160 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {pair B, same as pair A} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 260 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 440 230 440 210 {lab=out_b}
C {lab_pin.sym} 440 210 0 0 {name=l36 sig_type=std_logic lab=out_b}
N 400 260 380 260 {lab=W}
C {lab_pin.sym} 380 260 0 0 {name=l37 sig_type=std_logic lab=W}
N 440 290 440 310 {lab=tail_d}
C {lab_pin.sym} 440 310 0 0 {name=l38 sig_type=std_logic lab=tail_d}
N 440 260 480 260 {lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {pair B, same as pair A} 450 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 260 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=0.8 mult=1}
N 740 230 740 210 {lab=tail_a}
C {lab_pin.sym} 740 210 0 0 {name=l40 sig_type=std_logic lab=tail_a}
N 740 290 740 310 {lab=tail_c}
C {lab_pin.sym} 740 310 0 0 {name=l41 sig_type=std_logic lab=tail_c}
N 720 260 700 260 {lab=VSS}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {degeneration of pair A, about 0.75 kOhm} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1060 260 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=0.8 mult=1}
N 1060 230 1060 210 {lab=tail_b}
C {lab_pin.sym} 1060 210 0 0 {name=l43 sig_type=std_logic lab=tail_b}
N 1060 290 1060 310 {lab=tail_d}
C {lab_pin.sym} 1060 310 0 0 {name=l44 sig_type=std_logic lab=tail_d}
N 1040 260 1020 260 {lab=VSS}
C {lab_pin.sym} 1020 260 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {degeneration of pair B, about 0.75 kOhm} 1090 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 260 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=54 L=1.5 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58 mult=1}
N 1400 290 1400 310 {lab=out_b}
C {lab_pin.sym} 1400 310 0 0 {name=l46 sig_type=std_logic lab=out_b}
N 1360 260 1340 260 {lab=out_b}
C {lab_pin.sym} 1340 260 0 0 {name=l47 sig_type=std_logic lab=out_b}
N 1400 230 1400 210 {lab=VDD}
C {lab_pin.sym} 1400 210 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 1400 260 1440 260 {lab=VDD}
C {lab_pin.sym} 1440 260 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {load mirror, long for low 1/f} 1410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=54 L=1.5 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58 mult=1}
N 1720 290 1720 310 {lab=out_a}
C {lab_pin.sym} 1720 310 0 0 {name=l50 sig_type=std_logic lab=out_a}
N 1680 260 1660 260 {lab=out_b}
C {lab_pin.sym} 1660 260 0 0 {name=l51 sig_type=std_logic lab=out_b}
N 1720 230 1720 210 {lab=VDD}
C {lab_pin.sym} 1720 210 0 0 {name=l52 sig_type=std_logic lab=VDD}
N 1720 260 1760 260 {lab=VDD}
C {lab_pin.sym} 1760 260 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {load mirror, long for low 1/f} 1730 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 520 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=81 L=1.5 nf=1 ad=23.49 as=23.49 pd=162.58 ps=162.58 mult=1}
N 120 550 120 570 {lab=W}
C {lab_pin.sym} 120 570 0 0 {name=l54 sig_type=std_logic lab=W}
N 80 520 60 520 {lab=out_a}
C {lab_pin.sym} 60 520 0 0 {name=l55 sig_type=std_logic lab=out_a}
N 120 490 120 470 {lab=VDD}
C {lab_pin.sym} 120 470 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 120 520 160 520 {lab=VDD}
C {lab_pin.sym} 160 520 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {1.5x the load, matches the sink} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 mult=1}
N 440 490 440 470 {lab=W}
C {lab_pin.sym} 440 470 0 0 {name=l58 sig_type=std_logic lab=W}
N 400 520 380 520 {lab=VBN}
C {lab_pin.sym} 380 520 0 0 {name=l59 sig_type=std_logic lab=VBN}
N 440 550 440 570 {lab=VSS}
C {lab_pin.sym} 440 570 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 440 520 480 520 {lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {15x the VBN reference, 150 uA} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 520 0 0 {name=R1 model=res_high_po spiceprefix=X W=1.41 L=14 mult=1}
N 740 490 740 470 {lab=out_a}
C {lab_pin.sym} 740 470 0 0 {name=l62 sig_type=std_logic lab=out_a}
N 740 550 740 570 {lab=comp}
C {lab_pin.sym} 740 570 0 0 {name=l63 sig_type=std_logic lab=comp}
N 720 520 700 520 {lab=VSS}
C {lab_pin.sym} 700 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {zero nulling resistor} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
N 1060 490 1060 470 {lab=comp}
C {lab_pin.sym} 1060 470 0 0 {name=l65 sig_type=std_logic lab=comp}
N 1060 550 1060 570 {lab=W}
C {lab_pin.sym} 1060 570 0 0 {name=l66 sig_type=std_logic lab=W}
T {Miller capacitor, about 1.25 pF: the extracted aq_ddta peaks 5.0 dB at ff_hot with 21 um, so 25 um} 1090 560 0 0 0.15 0.15 {}
