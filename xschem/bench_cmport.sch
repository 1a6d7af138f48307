v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=N}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {vcvs.sym} 0 -100 0 0 {name=Ep value=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=np}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -120 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} -40 -80 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {vcvs.sym} 0 100 0 0 {name=En value=1}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=nn}
C {lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 80 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} -40 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {res.sym} 200 -100 0 0 {name=Rp value=50 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l13 sig_type=std_logic lab=np}
C {lab_pin.sym} 200 -70 0 0 {name=l14 sig_type=std_logic lab=P}
C {res.sym} 200 100 0 0 {name=Rn value=50 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l15 sig_type=std_logic lab=nn}
C {lab_pin.sym} 200 130 0 0 {name=l16 sig_type=std_logic lab=N}
T {50 ohm per side to VSS, both sides driven in phase from IN: 25 ohm common mode (IN on VSS: plain termination)} -400 -320 0 0 0.3 0.3 {}
