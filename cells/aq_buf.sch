v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_buf.sch : generated from cells/src/aq_buf.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 0 0 0 {name=M3 model=nfet_03v3_nvt spiceprefix=X W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 mult=1}
N 120 -30 120 -50 {lab=VDD}
C {lab_pin.sym} 120 -50 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 80 0 60 0 {lab=IN}
C {lab_pin.sym} 60 0 0 0 {name=l7 sig_type=std_logic lab=IN}
N 120 30 120 50 {lab=drain}
C {lab_pin.sym} 120 50 0 0 {name=l8 sig_type=std_logic lab=drain}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {drain bootstrap, wider than XM1 for a lower gate-source voltage} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 0 0 0 {name=M1 model=nfet_03v3_nvt spiceprefix=X W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1}
N 440 -30 440 -50 {lab=drain}
C {lab_pin.sym} 440 -50 0 0 {name=l10 sig_type=std_logic lab=drain}
N 400 0 380 0 {lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=IN}
N 440 30 440 50 {lab=OUT}
C {lab_pin.sym} 440 50 0 0 {name=l12 sig_type=std_logic lab=OUT}
N 440 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {follower, 24 um keeps 80 mV of margin on its Vds} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6}
N 760 -30 760 -50 {lab=OUT}
C {lab_pin.sym} 760 -50 0 0 {name=l14 sig_type=std_logic lab=OUT}
N 720 0 700 0 {lab=VBN}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=VBN}
N 760 30 760 50 {lab=VSS}
C {lab_pin.sym} 760 50 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 760 0 800 0 {lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {tail, 6 x VBN reference, 60 uA} 770 40 0 0 0.15 0.15 {}
