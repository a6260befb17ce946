v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_bias.sch : generated from cells/src/aq_bias.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IREF}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MEN1 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 120 -30 120 -50 {lab=en_n}
C {lab_pin.sym} 120 -50 0 0 {name=l7 sig_type=std_logic lab=en_n}
N 80 0 60 0 {lab=EN}
C {lab_pin.sym} 60 0 0 0 {name=l8 sig_type=std_logic lab=EN}
N 120 30 120 50 {lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {logic size} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MEN2 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 440 30 440 50 {lab=en_n}
C {lab_pin.sym} 440 50 0 0 {name=l11 sig_type=std_logic lab=en_n}
N 400 0 380 0 {lab=EN}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=EN}
N 440 -30 440 -50 {lab=VDD}
C {lab_pin.sym} 440 -50 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 440 0 480 0 {lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {logic size} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16}
N 760 -30 760 -50 {lab=gate_n}
C {lab_pin.sym} 760 -50 0 0 {name=l15 sig_type=std_logic lab=gate_n}
N 720 0 700 0 {lab=gate_n}
C {lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=gate_n}
N 760 30 760 50 {lab=VSS}
C {lab_pin.sym} 760 50 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {16 OTA units at the OTA density, 0.5 uA each} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64}
N 1080 -30 1080 -50 {lab=gate_p}
C {lab_pin.sym} 1080 -50 0 0 {name=l19 sig_type=std_logic lab=gate_p}
N 1040 0 1020 0 {lab=gate_n}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=gate_n}
N 1080 30 1080 50 {lab=source_r}
C {lab_pin.sym} 1080 50 0 0 {name=l21 sig_type=std_logic lab=source_r}
N 1080 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {64 units, K = 4} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1380 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=1.41 L=51 mult=1}
N 1380 -30 1380 -50 {lab=source_r}
C {lab_pin.sym} 1380 -50 0 0 {name=l23 sig_type=std_logic lab=source_r}
N 1380 30 1380 50 {lab=VSS}
C {lab_pin.sym} 1380 50 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 1360 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {about 13 kOhm, sets 8 uA at tt} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4}
N 1720 30 1720 50 {lab=gate_p}
C {lab_pin.sym} 1720 50 0 0 {name=l26 sig_type=std_logic lab=gate_p}
N 1680 0 1660 0 {lab=gate_p}
C {lab_pin.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=gate_p}
N 1720 -30 1720 -50 {lab=VDD}
C {lab_pin.sym} 1720 -50 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 1720 0 1760 0 {lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {4 units of 2 uA, lvt for headroom at 1.62 V} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4}
N 120 290 120 310 {lab=gate_n}
C {lab_pin.sym} 120 310 0 0 {name=l30 sig_type=std_logic lab=gate_n}
N 80 260 60 260 {lab=gate_p}
C {lab_pin.sym} 60 260 0 0 {name=l31 sig_type=std_logic lab=gate_p}
N 120 230 120 210 {lab=VDD}
C {lab_pin.sym} 120 210 0 0 {name=l32 sig_type=std_logic lab=VDD}
N 120 260 160 260 {lab=VDD}
C {lab_pin.sym} 160 260 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {4 units, 8 uA} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 440 290 440 310 {lab=kick}
C {lab_pin.sym} 440 310 0 0 {name=l34 sig_type=std_logic lab=kick}
N 400 260 380 260 {lab=en_n}
C {lab_pin.sym} 380 260 0 0 {name=l35 sig_type=std_logic lab=en_n}
N 440 230 440 210 {lab=VDD}
C {lab_pin.sym} 440 210 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 440 260 480 260 {lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {weak pull-up, long channel} 450 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 260 0 0 {name=MS2 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 760 230 760 210 {lab=kick}
C {lab_pin.sym} 760 210 0 0 {name=l38 sig_type=std_logic lab=kick}
N 720 260 700 260 {lab=gate_n}
C {lab_pin.sym} 700 260 0 0 {name=l39 sig_type=std_logic lab=gate_n}
N 760 290 760 310 {lab=VSS}
C {lab_pin.sym} 760 310 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 760 260 800 260 {lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {strong against XMS1 at 8 uA} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 260 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
N 1080 230 1080 210 {lab=gate_p}
C {lab_pin.sym} 1080 210 0 0 {name=l42 sig_type=std_logic lab=gate_p}
N 1040 260 1020 260 {lab=kick}
C {lab_pin.sym} 1020 260 0 0 {name=l43 sig_type=std_logic lab=kick}
N 1080 290 1080 310 {lab=gate_n}
C {lab_pin.sym} 1080 310 0 0 {name=l44 sig_type=std_logic lab=gate_n}
N 1080 260 1120 260 {lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {injects from gate_p into gate_n} 1090 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 260 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 1400 230 1400 210 {lab=kick}
C {lab_pin.sym} 1400 210 0 0 {name=l46 sig_type=std_logic lab=kick}
N 1360 260 1340 260 {lab=en_n}
C {lab_pin.sym} 1340 260 0 0 {name=l47 sig_type=std_logic lab=en_n}
N 1400 290 1400 310 {lab=VSS}
C {lab_pin.sym} 1400 310 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 1400 260 1440 260 {lab=VSS}
C {lab_pin.sym} 1440 260 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {holds kick low while disabled} 1410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=MD1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 1720 230 1720 210 {lab=gate_n}
C {lab_pin.sym} 1720 210 0 0 {name=l50 sig_type=std_logic lab=gate_n}
N 1680 260 1660 260 {lab=en_n}
C {lab_pin.sym} 1660 260 0 0 {name=l51 sig_type=std_logic lab=en_n}
N 1720 290 1720 310 {lab=VSS}
C {lab_pin.sym} 1720 310 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 1720 260 1760 260 {lab=VSS}
C {lab_pin.sym} 1760 260 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {minimum size} 1730 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MD2 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 120 550 120 570 {lab=gate_p}
C {lab_pin.sym} 120 570 0 0 {name=l54 sig_type=std_logic lab=gate_p}
N 80 520 60 520 {lab=EN}
C {lab_pin.sym} 60 520 0 0 {name=l55 sig_type=std_logic lab=EN}
N 120 490 120 470 {lab=VDD}
C {lab_pin.sym} 120 470 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 120 520 160 520 {lab=VDD}
C {lab_pin.sym} 160 520 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {minimum size} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MD3 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 440 490 440 470 {lab=VBN}
C {lab_pin.sym} 440 470 0 0 {name=l58 sig_type=std_logic lab=VBN}
N 400 520 380 520 {lab=en_n}
C {lab_pin.sym} 380 520 0 0 {name=l59 sig_type=std_logic lab=en_n}
N 440 550 440 570 {lab=VSS}
C {lab_pin.sym} 440 570 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 440 520 480 520 {lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {minimum size} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 520 0 0 {name=MD4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 760 490 760 470 {lab=VCM}
C {lab_pin.sym} 760 470 0 0 {name=l62 sig_type=std_logic lab=VCM}
N 720 520 700 520 {lab=en_n}
C {lab_pin.sym} 700 520 0 0 {name=l63 sig_type=std_logic lab=en_n}
N 760 550 760 570 {lab=VSS}
C {lab_pin.sym} 760 570 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 760 520 800 520 {lab=VSS}
C {lab_pin.sym} 800 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {minimum size} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 520 0 0 {name=MD5 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
N 1080 490 1080 470 {lab=vcm_gate}
C {lab_pin.sym} 1080 470 0 0 {name=l66 sig_type=std_logic lab=vcm_gate}
N 1040 520 1020 520 {lab=en_n}
C {lab_pin.sym} 1020 520 0 0 {name=l67 sig_type=std_logic lab=en_n}
N 1080 550 1080 570 {lab=VSS}
C {lab_pin.sym} 1080 570 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 1080 520 1120 520 {lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {minimum size} 1090 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 520 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4}
N 1400 550 1400 570 {lab=IREF}
C {lab_pin.sym} 1400 570 0 0 {name=l70 sig_type=std_logic lab=IREF}
N 1360 520 1340 520 {lab=gate_p}
C {lab_pin.sym} 1340 520 0 0 {name=l71 sig_type=std_logic lab=gate_p}
N 1400 490 1400 470 {lab=VDD}
C {lab_pin.sym} 1400 470 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 1400 520 1440 520 {lab=VDD}
C {lab_pin.sym} 1440 520 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {8 uA into the DAC diode} 1410 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=5}
N 1720 550 1720 570 {lab=VBN}
C {lab_pin.sym} 1720 570 0 0 {name=l74 sig_type=std_logic lab=VBN}
N 1680 520 1660 520 {lab=gate_p}
C {lab_pin.sym} 1660 520 0 0 {name=l75 sig_type=std_logic lab=gate_p}
N 1720 490 1720 470 {lab=VDD}
C {lab_pin.sym} 1720 470 0 0 {name=l76 sig_type=std_logic lab=VDD}
N 1720 520 1760 520 {lab=VDD}
C {lab_pin.sym} 1760 520 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {10 uA for VBN} 1730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 120 750 120 730 {lab=VBN}
C {lab_pin.sym} 120 730 0 0 {name=l78 sig_type=std_logic lab=VBN}
N 80 780 60 780 {lab=VBN}
C {lab_pin.sym} 60 780 0 0 {name=l79 sig_type=std_logic lab=VBN}
N 120 810 120 830 {lab=VSS}
C {lab_pin.sym} 120 830 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 120 780 160 780 {lab=VSS}
C {lab_pin.sym} 160 780 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {VBN reference device, 10 uA} 130 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MS model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
N 440 810 440 830 {lab=string_top}
C {lab_pin.sym} 440 830 0 0 {name=l82 sig_type=std_logic lab=string_top}
N 400 780 380 780 {lab=en_n}
C {lab_pin.sym} 380 780 0 0 {name=l83 sig_type=std_logic lab=en_n}
N 440 750 440 730 {lab=VDD}
C {lab_pin.sym} 440 730 0 0 {name=l84 sig_type=std_logic lab=VDD}
N 440 780 480 780 {lab=VDD}
C {lab_pin.sym} 480 780 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {string switch} 450 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 780 0 0 {name=R2 model=res_high_po spiceprefix=X W=1.41 L=262 mult=1}
N 740 750 740 730 {lab=string_top}
C {lab_pin.sym} 740 730 0 0 {name=l86 sig_type=std_logic lab=string_top}
N 740 810 740 830 {lab=vcm_gate}
C {lab_pin.sym} 740 830 0 0 {name=l87 sig_type=std_logic lab=vcm_gate}
N 720 780 700 780 {lab=VSS}
C {lab_pin.sym} 700 780 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {about 68 kOhm, 9 uA at tt} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 780 0 0 {name=CF0 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1060 750 1060 730 {lab=vcm_gate}
C {lab_pin.sym} 1060 730 0 0 {name=l89 sig_type=std_logic lab=vcm_gate}
N 1060 810 1060 830 {lab=VSS}
C {lab_pin.sym} 1060 830 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {filter, ten units, 19 pF in all} 1090 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 780 0 0 {name=CF1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1380 750 1380 730 {lab=vcm_gate}
C {lab_pin.sym} 1380 730 0 0 {name=l91 sig_type=std_logic lab=vcm_gate}
N 1380 810 1380 830 {lab=VSS}
C {lab_pin.sym} 1380 830 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 780 0 0 {name=CF2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1700 750 1700 730 {lab=vcm_gate}
C {lab_pin.sym} 1700 730 0 0 {name=l93 sig_type=std_logic lab=vcm_gate}
N 1700 810 1700 830 {lab=VSS}
C {lab_pin.sym} 1700 830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1040 0 0 {name=CF3 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 100 1010 100 990 {lab=vcm_gate}
C {lab_pin.sym} 100 990 0 0 {name=l95 sig_type=std_logic lab=vcm_gate}
N 100 1070 100 1090 {lab=VSS}
C {lab_pin.sym} 100 1090 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1040 0 0 {name=CF4 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 420 1010 420 990 {lab=vcm_gate}
C {lab_pin.sym} 420 990 0 0 {name=l97 sig_type=std_logic lab=vcm_gate}
N 420 1070 420 1090 {lab=VSS}
C {lab_pin.sym} 420 1090 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1040 0 0 {name=CF5 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 740 1010 740 990 {lab=vcm_gate}
C {lab_pin.sym} 740 990 0 0 {name=l99 sig_type=std_logic lab=vcm_gate}
N 740 1070 740 1090 {lab=VSS}
C {lab_pin.sym} 740 1090 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1040 0 0 {name=CF6 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1060 1010 1060 990 {lab=vcm_gate}
C {lab_pin.sym} 1060 990 0 0 {name=l101 sig_type=std_logic lab=vcm_gate}
N 1060 1070 1060 1090 {lab=VSS}
C {lab_pin.sym} 1060 1090 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1040 0 0 {name=CF7 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1380 1010 1380 990 {lab=vcm_gate}
C {lab_pin.sym} 1380 990 0 0 {name=l103 sig_type=std_logic lab=vcm_gate}
N 1380 1070 1380 1090 {lab=VSS}
C {lab_pin.sym} 1380 1090 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1040 0 0 {name=CF8 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1700 1010 1700 990 {lab=vcm_gate}
C {lab_pin.sym} 1700 990 0 0 {name=l105 sig_type=std_logic lab=vcm_gate}
N 1700 1070 1700 1090 {lab=VSS}
C {lab_pin.sym} 1700 1090 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CF9 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 100 1270 100 1250 {lab=vcm_gate}
C {lab_pin.sym} 100 1250 0 0 {name=l107 sig_type=std_logic lab=vcm_gate}
N 100 1330 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 1300 0 0 {name=MR model=nfet_03v3_nvt spiceprefix=X W=16 L=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 440 1270 440 1250 {lab=vcm_gate}
C {lab_pin.sym} 440 1250 0 0 {name=l109 sig_type=std_logic lab=vcm_gate}
N 400 1300 380 1300 {lab=vcm_gate}
C {lab_pin.sym} 380 1300 0 0 {name=l110 sig_type=std_logic lab=vcm_gate}
N 440 1330 440 1350 {lab=ref_mid}
C {lab_pin.sym} 440 1350 0 0 {name=l111 sig_type=std_logic lab=ref_mid}
N 440 1300 480 1300 {lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {one follower unit} 450 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 1300 0 0 {name=R3 model=res_high_po spiceprefix=X W=1.41 L=190 mult=1}
N 740 1270 740 1250 {lab=ref_mid}
C {lab_pin.sym} 740 1250 0 0 {name=l113 sig_type=std_logic lab=ref_mid}
N 740 1330 740 1350 {lab=vcm_diode}
C {lab_pin.sym} 740 1350 0 0 {name=l114 sig_type=std_logic lab=vcm_diode}
N 720 1300 700 1300 {lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {about 49 kOhm} 770 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1300 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1}
N 1080 1270 1080 1250 {lab=vcm_diode}
C {lab_pin.sym} 1080 1250 0 0 {name=l116 sig_type=std_logic lab=vcm_diode}
N 1040 1300 1020 1300 {lab=vcm_diode}
C {lab_pin.sym} 1020 1300 0 0 {name=l117 sig_type=std_logic lab=vcm_diode}
N 1080 1330 1080 1350 {lab=VSS}
C {lab_pin.sym} 1080 1350 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 1080 1300 1120 1300 {lab=VSS}
C {lab_pin.sym} 1120 1300 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {threshold share of VCM, large for low 1/f noise} 1090 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1300 0 0 {name=MFS model=pfet_01v8 spiceprefix=X W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1}
N 1400 1330 1400 1350 {lab=follower_drain}
C {lab_pin.sym} 1400 1350 0 0 {name=l120 sig_type=std_logic lab=follower_drain}
N 1360 1300 1340 1300 {lab=en_n}
C {lab_pin.sym} 1340 1300 0 0 {name=l121 sig_type=std_logic lab=en_n}
N 1400 1270 1400 1250 {lab=VDD}
C {lab_pin.sym} 1400 1250 0 0 {name=l122 sig_type=std_logic lab=VDD}
N 1400 1300 1440 1300 {lab=VDD}
C {lab_pin.sym} 1440 1300 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {supply switch, the native follower conducts with its gate at VSS} 1410 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 1300 0 0 {name=MF model=nfet_03v3_nvt spiceprefix=X W=16 L=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=12}
N 1720 1270 1720 1250 {lab=follower_drain}
C {lab_pin.sym} 1720 1250 0 0 {name=l124 sig_type=std_logic lab=follower_drain}
N 1680 1300 1660 1300 {lab=vcm_gate}
C {lab_pin.sym} 1660 1300 0 0 {name=l125 sig_type=std_logic lab=vcm_gate}
N 1720 1330 1720 1350 {lab=VCM}
C {lab_pin.sym} 1720 1350 0 0 {name=l126 sig_type=std_logic lab=VCM}
N 1720 1300 1760 1300 {lab=VSS}
C {lab_pin.sym} 1760 1300 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {twelve replica units, about 2.5 mS at 110 uA} 1730 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 100 1560 0 0 {name=RT model=res_high_po spiceprefix=X W=1.41 L=42 mult=1}
N 100 1530 100 1510 {lab=VCM}
C {lab_pin.sym} 100 1510 0 0 {name=l128 sig_type=std_logic lab=VCM}
N 100 1590 100 1610 {lab=VSS}
C {lab_pin.sym} 100 1610 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 80 1560 60 1560 {lab=VSS}
C {lab_pin.sym} 60 1560 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {about 10 kOhm, 110 uA at tt} 130 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1560 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 420 1530 420 1510 {lab=VCM}
C {lab_pin.sym} 420 1510 0 0 {name=l131 sig_type=std_logic lab=VCM}
N 420 1590 420 1610 {lab=VSS}
C {lab_pin.sym} 420 1610 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {local decoupling} 450 1600 0 0 0.15 0.15 {}
