v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aq_core.sch : generated from cells/src/aq_core.cir by cells/schgen.tcl} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VCM}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IT[7]}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IT[6]}
C {iopin.sym} -200 280 0 0 {name=p8 lab=IT[5]}
C {iopin.sym} -200 320 0 0 {name=p9 lab=IT[4]}
C {iopin.sym} -200 360 0 0 {name=p10 lab=IT[3]}
C {iopin.sym} -200 400 0 0 {name=p11 lab=IT[2]}
C {iopin.sym} -200 440 0 0 {name=p12 lab=IT[1]}
C {iopin.sym} -200 480 0 0 {name=p13 lab=IT[0]}
C {iopin.sym} -200 520 0 0 {name=p14 lab=I}
C {iopin.sym} -200 560 0 0 {name=p15 lab=Q}
C {aq_ddta.sym} 100 0 0 0 {name=Xddta}
N 40 -180 0 -180 {lab=VDD}
C {lab_pin.sym} 0 -180 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 40 -160 0 -160 {lab=VSS}
C {lab_pin.sym} 0 -160 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 40 -140 0 -140 {lab=EN}
C {lab_pin.sym} 0 -140 0 0 {name=l18 sig_type=std_logic lab=EN}
N 40 -120 0 -120 {lab=I}
C {lab_pin.sym} 0 -120 0 0 {name=l19 sig_type=std_logic lab=I}
N 40 -100 0 -100 {lab=VCM}
C {lab_pin.sym} 0 -100 0 0 {name=l20 sig_type=std_logic lab=VCM}
N 40 -80 0 -80 {lab=N2}
C {lab_pin.sym} 0 -80 0 0 {name=l21 sig_type=std_logic lab=N2}
N 40 -60 0 -60 {lab=VCM}
C {lab_pin.sym} 0 -60 0 0 {name=l22 sig_type=std_logic lab=VCM}
N 40 -40 0 -40 {lab=VBN}
C {lab_pin.sym} 0 -40 0 0 {name=l23 sig_type=std_logic lab=VBN}
N 40 -20 0 -20 {lab=IT[7]}
C {lab_pin.sym} 0 -20 0 0 {name=l24 sig_type=std_logic lab=IT[7]}
N 40 0 0 0 {lab=IT[6]}
C {lab_pin.sym} 0 0 0 0 {name=l25 sig_type=std_logic lab=IT[6]}
N 40 20 0 20 {lab=IT[5]}
C {lab_pin.sym} 0 20 0 0 {name=l26 sig_type=std_logic lab=IT[5]}
N 40 40 0 40 {lab=IT[4]}
C {lab_pin.sym} 0 40 0 0 {name=l27 sig_type=std_logic lab=IT[4]}
N 40 60 0 60 {lab=IT[3]}
C {lab_pin.sym} 0 60 0 0 {name=l28 sig_type=std_logic lab=IT[3]}
N 40 80 0 80 {lab=IT[2]}
C {lab_pin.sym} 0 80 0 0 {name=l29 sig_type=std_logic lab=IT[2]}
N 40 100 0 100 {lab=IT[1]}
C {lab_pin.sym} 0 100 0 0 {name=l30 sig_type=std_logic lab=IT[1]}
N 40 120 0 120 {lab=IT[0]}
C {lab_pin.sym} 0 120 0 0 {name=l31 sig_type=std_logic lab=IT[0]}
N 40 140 0 140 {lab=Q}
C {lab_pin.sym} 0 140 0 0 {name=l32 sig_type=std_logic lab=Q}
N 40 160 0 160 {lab=N2}
C {lab_pin.sym} 0 160 0 0 {name=l33 sig_type=std_logic lab=N2}
N 40 180 0 180 {lab=I}
C {lab_pin.sym} 0 180 0 0 {name=l34 sig_type=std_logic lab=I}
T {oscillator} 130 40 0 0 0.15 0.15 {}
C {aq_rc.sym} 420 260 0 0 {name=Xrc}
N 360 230 320 230 {lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 360 250 320 250 {lab=I}
C {lab_pin.sym} 320 250 0 0 {name=l36 sig_type=std_logic lab=I}
N 360 270 320 270 {lab=N2}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=N2}
N 360 290 320 290 {lab=Q}
C {lab_pin.sym} 320 290 0 0 {name=l38 sig_type=std_logic lab=Q}
