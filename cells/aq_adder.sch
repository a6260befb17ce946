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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MT1 model=nfet_01v8 spiceprefix=X W=28 L=1 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 mult=1}
N 120 -30 120 -50 {lab=tail_a}
C {lab_pin.sym} 120 -50 0 0 {name=l8 sig_type=std_logic lab=tail_a}
N 80 0 60 0 {lab=VBN}
C {lab_pin.sym} 60 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 120 30 120 50 {lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {pair A, 14 x VBN reference, 140 uA} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MT2 model=nfet_01v8 spiceprefix=X W=28 L=1 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 mult=1}
N 440 -30 440 -50 {lab=tail_b}
C {lab_pin.sym} 440 -50 0 0 {name=l12 sig_type=std_logic lab=tail_b}
N 400 0 380 0 {lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=VBN}
N 440 30 440 50 {lab=VSS}
C {lab_pin.sym} 440 50 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {pair B, same as pair A} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 760 -30 760 -50 {lab=sum}
C {lab_pin.sym} 760 -50 0 0 {name=l16 sig_type=std_logic lab=sum}
N 720 0 700 0 {lab=Y1}
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=Y1}
N 760 30 760 50 {lab=tail_a}
C {lab_pin.sym} 760 50 0 0 {name=l18 sig_type=std_logic lab=tail_a}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {pair A, wide for gm near weak inversion} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 1080 -30 1080 -50 {lab=W}
C {lab_pin.sym} 1080 -50 0 0 {name=l20 sig_type=std_logic lab=W}
N 1040 0 1020 0 {lab=Y2}
C {lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=Y2}
N 1080 30 1080 50 {lab=tail_a}
C {lab_pin.sym} 1080 50 0 0 {name=l22 sig_type=std_logic lab=tail_a}
N 1080 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {pair A} 1090 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 1400 -30 1400 -50 {lab=sum}
C {lab_pin.sym} 1400 -50 0 0 {name=l24 sig_type=std_logic lab=sum}
N 1360 0 1340 0 {lab=Y3}
C {lab_pin.sym} 1340 0 0 0 {name=l25 sig_type=std_logic lab=Y3}
N 1400 30 1400 50 {lab=tail_b}
C {lab_pin.sym} 1400 50 0 0 {name=l26 sig_type=std_logic lab=tail_b}
N 1400 0 1440 0 {lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {pair B, same as pair A} 1410 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 1720 -30 1720 -50 {lab=W}
C {lab_pin.sym} 1720 -50 0 0 {name=l28 sig_type=std_logic lab=W}
N 1680 0 1660 0 {lab=W}
C {lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=W}
N 1720 30 1720 50 {lab=tail_b}
C {lab_pin.sym} 1720 50 0 0 {name=l30 sig_type=std_logic lab=tail_b}
N 1720 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {pair B, unity feedback from W} 1730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 120 290 120 310 {lab=sum}
C {lab_pin.sym} 120 310 0 0 {name=l32 sig_type=std_logic lab=sum}
N 80 260 60 260 {lab=sum}
C {lab_pin.sym} 60 260 0 0 {name=l33 sig_type=std_logic lab=sum}
N 120 230 120 210 {lab=VDD}
C {lab_pin.sym} 120 210 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 120 260 160 260 {lab=VDD}
C {lab_pin.sym} 160 260 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {diode, wide and short for a high sum node} 130 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 mult=1}
N 440 290 440 310 {lab=W}
C {lab_pin.sym} 440 310 0 0 {name=l36 sig_type=std_logic lab=W}
N 400 260 380 260 {lab=sum}
C {lab_pin.sym} 380 260 0 0 {name=l37 sig_type=std_logic lab=sum}
N 440 230 440 210 {lab=VDD}
C {lab_pin.sym} 440 210 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 440 260 480 260 {lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {output current source} 450 300 0 0 0.15 0.15 {}
