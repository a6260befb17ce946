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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 mult=1}
N 120 -30 120 -50 {lab=bias_p}
C {lab_pin.sym} 120 -50 0 0 {name=l8 sig_type=std_logic lab=bias_p}
N 80 0 60 0 {lab=VBN}
C {lab_pin.sym} 60 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 120 30 120 50 {lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {11 uA from the VBN reference} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MB2 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
N 440 30 440 50 {lab=bias_p}
C {lab_pin.sym} 440 50 0 0 {name=l12 sig_type=std_logic lab=bias_p}
N 400 0 380 0 {lab=bias_p}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=bias_p}
N 440 -30 440 -50 {lab=VDD}
C {lab_pin.sym} 440 -50 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 440 0 480 0 {lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {long for low noise, one unit of the follower sources} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 760 -30 760 -50 {lab=sum}
C {lab_pin.sym} 760 -50 0 0 {name=l16 sig_type=std_logic lab=sum}
N 720 0 700 0 {lab=Y1}
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=Y1}
N 760 30 760 50 {lab=deg_a}
C {lab_pin.sym} 760 50 0 0 {name=l18 sig_type=std_logic lab=deg_a}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {Y1 input, wide for gm near weak inversion} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1060 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=5.73 L=0.5 mult=1}
N 1060 -30 1060 -50 {lab=deg_a}
C {lab_pin.sym} 1060 -50 0 0 {name=l20 sig_type=std_logic lab=deg_a}
N 1060 30 1060 50 {lab=src_a}
C {lab_pin.sym} 1060 50 0 0 {name=l21 sig_type=std_logic lab=src_a}
N 1040 0 1020 0 {lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {about 100 Ohm, caps the class-AB peak current} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 1400 -30 1400 -50 {lab=W}
C {lab_pin.sym} 1400 -50 0 0 {name=l23 sig_type=std_logic lab=W}
N 1360 0 1340 0 {lab=Y2}
C {lab_pin.sym} 1340 0 0 0 {name=l24 sig_type=std_logic lab=Y2}
N 1400 30 1400 50 {lab=deg_b}
C {lab_pin.sym} 1400 50 0 0 {name=l25 sig_type=std_logic lab=deg_b}
N 1400 0 1440 0 {lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Y2 input, same as XM1} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R2 model=res_high_po spiceprefix=X W=5.73 L=0.5 mult=1}
N 1700 -30 1700 -50 {lab=deg_b}
C {lab_pin.sym} 1700 -50 0 0 {name=l27 sig_type=std_logic lab=deg_b}
N 1700 30 1700 50 {lab=src_b}
C {lab_pin.sym} 1700 50 0 0 {name=l28 sig_type=std_logic lab=src_b}
N 1680 0 1660 0 {lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {about 100 Ohm, caps the class-AB peak current} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 120 230 120 210 {lab=fvf_a}
C {lab_pin.sym} 120 210 0 0 {name=l30 sig_type=std_logic lab=fvf_a}
N 80 260 60 260 {lab=Y2}
C {lab_pin.sym} 60 260 0 0 {name=l31 sig_type=std_logic lab=Y2}
N 120 290 120 310 {lab=src_a}
C {lab_pin.sym} 120 310 0 0 {name=l32 sig_type=std_logic lab=src_a}
N 120 260 160 260 {lab=VSS}
C {lab_pin.sym} 160 260 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {follower input, matches XM1 so its idle current copies the 33 uA source} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 260 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 440 230 440 210 {lab=fvf_b}
C {lab_pin.sym} 440 210 0 0 {name=l34 sig_type=std_logic lab=fvf_b}
N 400 260 380 260 {lab=Y1}
C {lab_pin.sym} 380 260 0 0 {name=l35 sig_type=std_logic lab=Y1}
N 440 290 440 310 {lab=src_b}
C {lab_pin.sym} 440 310 0 0 {name=l36 sig_type=std_logic lab=src_b}
N 440 260 480 260 {lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {follower input, matches XM2} 450 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 mult=1}
N 760 230 760 210 {lab=src_a}
C {lab_pin.sym} 760 210 0 0 {name=l38 sig_type=std_logic lab=src_a}
N 720 260 700 260 {lab=fvf_a}
C {lab_pin.sym} 700 260 0 0 {name=l39 sig_type=std_logic lab=fvf_a}
N 760 290 760 310 {lab=VSS}
C {lab_pin.sym} 760 310 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 760 260 800 260 {lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {follower shunt, sinks the peak current of XM1} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 260 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 mult=1}
N 1080 230 1080 210 {lab=src_b}
C {lab_pin.sym} 1080 210 0 0 {name=l42 sig_type=std_logic lab=src_b}
N 1040 260 1020 260 {lab=fvf_b}
C {lab_pin.sym} 1020 260 0 0 {name=l43 sig_type=std_logic lab=fvf_b}
N 1080 290 1080 310 {lab=VSS}
C {lab_pin.sym} 1080 310 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 1080 260 1120 260 {lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {follower shunt, sinks the peak current of XM2} 1090 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 260 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3}
N 1400 290 1400 310 {lab=fvf_a}
C {lab_pin.sym} 1400 310 0 0 {name=l46 sig_type=std_logic lab=fvf_a}
N 1360 260 1340 260 {lab=bias_p}
C {lab_pin.sym} 1340 260 0 0 {name=l47 sig_type=std_logic lab=bias_p}
N 1400 230 1400 210 {lab=VDD}
C {lab_pin.sym} 1400 210 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 1400 260 1440 260 {lab=VDD}
C {lab_pin.sym} 1440 260 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {follower source, 33 uA, long for low noise} 1410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=MS2 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3}
N 1720 290 1720 310 {lab=fvf_b}
C {lab_pin.sym} 1720 310 0 0 {name=l50 sig_type=std_logic lab=fvf_b}
N 1680 260 1660 260 {lab=bias_p}
C {lab_pin.sym} 1660 260 0 0 {name=l51 sig_type=std_logic lab=bias_p}
N 1720 230 1720 210 {lab=VDD}
C {lab_pin.sym} 1720 210 0 0 {name=l52 sig_type=std_logic lab=VDD}
N 1720 260 1760 260 {lab=VDD}
C {lab_pin.sym} 1760 260 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {follower source, 33 uA, long for low noise} 1730 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 120 490 120 470 {lab=sum}
C {lab_pin.sym} 120 470 0 0 {name=l54 sig_type=std_logic lab=sum}
N 80 520 60 520 {lab=Y3}
C {lab_pin.sym} 60 520 0 0 {name=l55 sig_type=std_logic lab=Y3}
N 120 550 120 570 {lab=deg_c}
C {lab_pin.sym} 120 570 0 0 {name=l56 sig_type=std_logic lab=deg_c}
N 120 520 160 520 {lab=VSS}
C {lab_pin.sym} 160 520 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {Y3 input, same as XM1} 130 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R3 model=res_high_po spiceprefix=X W=5.73 L=0.5 mult=1}
N 420 490 420 470 {lab=deg_c}
C {lab_pin.sym} 420 470 0 0 {name=l58 sig_type=std_logic lab=deg_c}
N 420 550 420 570 {lab=src_c}
C {lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=src_c}
N 400 520 380 520 {lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {same as XR1} 450 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 520 0 0 {name=M12 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 760 490 760 470 {lab=W}
C {lab_pin.sym} 760 470 0 0 {name=l61 sig_type=std_logic lab=W}
N 720 520 700 520 {lab=W}
C {lab_pin.sym} 700 520 0 0 {name=l62 sig_type=std_logic lab=W}
N 760 550 760 570 {lab=deg_d}
C {lab_pin.sym} 760 570 0 0 {name=l63 sig_type=std_logic lab=deg_d}
N 760 520 800 520 {lab=VSS}
C {lab_pin.sym} 800 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unity feedback from W, same as XM1} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1060 520 0 0 {name=R4 model=res_high_po spiceprefix=X W=5.73 L=0.5 mult=1}
N 1060 490 1060 470 {lab=deg_d}
C {lab_pin.sym} 1060 470 0 0 {name=l65 sig_type=std_logic lab=deg_d}
N 1060 550 1060 570 {lab=src_d}
C {lab_pin.sym} 1060 570 0 0 {name=l66 sig_type=std_logic lab=src_d}
N 1040 520 1020 520 {lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {same as XR1} 1090 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 520 0 0 {name=M13 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 1400 490 1400 470 {lab=fvf_c}
C {lab_pin.sym} 1400 470 0 0 {name=l68 sig_type=std_logic lab=fvf_c}
N 1360 520 1340 520 {lab=W}
C {lab_pin.sym} 1340 520 0 0 {name=l69 sig_type=std_logic lab=W}
N 1400 550 1400 570 {lab=src_c}
C {lab_pin.sym} 1400 570 0 0 {name=l70 sig_type=std_logic lab=src_c}
N 1400 520 1440 520 {lab=VSS}
C {lab_pin.sym} 1440 520 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {follower input, same as XM3} 1410 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=M14 model=nfet_01v8_lvt spiceprefix=X W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 mult=1}
N 1720 490 1720 470 {lab=fvf_d}
C {lab_pin.sym} 1720 470 0 0 {name=l72 sig_type=std_logic lab=fvf_d}
N 1680 520 1660 520 {lab=Y3}
C {lab_pin.sym} 1660 520 0 0 {name=l73 sig_type=std_logic lab=Y3}
N 1720 550 1720 570 {lab=src_d}
C {lab_pin.sym} 1720 570 0 0 {name=l74 sig_type=std_logic lab=src_d}
N 1720 520 1760 520 {lab=VSS}
C {lab_pin.sym} 1760 520 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {follower input, same as XM3} 1730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 mult=1}
N 120 750 120 730 {lab=src_c}
C {lab_pin.sym} 120 730 0 0 {name=l76 sig_type=std_logic lab=src_c}
N 80 780 60 780 {lab=fvf_c}
C {lab_pin.sym} 60 780 0 0 {name=l77 sig_type=std_logic lab=fvf_c}
N 120 810 120 830 {lab=VSS}
C {lab_pin.sym} 120 830 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 120 780 160 780 {lab=VSS}
C {lab_pin.sym} 160 780 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {same as XM5} 130 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 mult=1}
N 440 750 440 730 {lab=src_d}
C {lab_pin.sym} 440 730 0 0 {name=l80 sig_type=std_logic lab=src_d}
N 400 780 380 780 {lab=fvf_d}
C {lab_pin.sym} 380 780 0 0 {name=l81 sig_type=std_logic lab=fvf_d}
N 440 810 440 830 {lab=VSS}
C {lab_pin.sym} 440 830 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 440 780 480 780 {lab=VSS}
C {lab_pin.sym} 480 780 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {same as XM5} 450 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=MS3 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3}
N 760 810 760 830 {lab=fvf_c}
C {lab_pin.sym} 760 830 0 0 {name=l84 sig_type=std_logic lab=fvf_c}
N 720 780 700 780 {lab=bias_p}
C {lab_pin.sym} 700 780 0 0 {name=l85 sig_type=std_logic lab=bias_p}
N 760 750 760 730 {lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l86 sig_type=std_logic lab=VDD}
N 760 780 800 780 {lab=VDD}
C {lab_pin.sym} 800 780 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {same as XMS1} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 780 0 0 {name=MS4 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3}
N 1080 810 1080 830 {lab=fvf_d}
C {lab_pin.sym} 1080 830 0 0 {name=l88 sig_type=std_logic lab=fvf_d}
N 1040 780 1020 780 {lab=bias_p}
C {lab_pin.sym} 1020 780 0 0 {name=l89 sig_type=std_logic lab=bias_p}
N 1080 750 1080 730 {lab=VDD}
C {lab_pin.sym} 1080 730 0 0 {name=l90 sig_type=std_logic lab=VDD}
N 1080 780 1120 780 {lab=VDD}
C {lab_pin.sym} 1120 780 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {same as XMS1} 1090 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 780 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 mult=1}
N 1400 810 1400 830 {lab=sum}
C {lab_pin.sym} 1400 830 0 0 {name=l92 sig_type=std_logic lab=sum}
N 1360 780 1340 780 {lab=sum}
C {lab_pin.sym} 1340 780 0 0 {name=l93 sig_type=std_logic lab=sum}
N 1400 750 1400 730 {lab=VDD}
C {lab_pin.sym} 1400 730 0 0 {name=l94 sig_type=std_logic lab=VDD}
N 1400 780 1440 780 {lab=VDD}
C {lab_pin.sym} 1440 780 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {diode, wide for the peak current at 1.62 V} 1410 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 780 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 mult=1}
N 1720 810 1720 830 {lab=W}
C {lab_pin.sym} 1720 830 0 0 {name=l96 sig_type=std_logic lab=W}
N 1680 780 1660 780 {lab=sum}
C {lab_pin.sym} 1660 780 0 0 {name=l97 sig_type=std_logic lab=sum}
N 1720 750 1720 730 {lab=VDD}
C {lab_pin.sym} 1720 730 0 0 {name=l98 sig_type=std_logic lab=VDD}
N 1720 780 1760 780 {lab=VDD}
C {lab_pin.sym} 1760 780 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {output source, same as XML1} 1730 820 0 0 0.15 0.15 {}
