v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -160 0 0 {name=p2 lab=P}
C {opin.sym} -400 -120 0 0 {name=p3 lab=N}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {vcvs.sym} 0 -100 0 0 {name=Ep value=0.5}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=np}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -120 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} -40 -80 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {vcvs.sym} 0 100 0 0 {name=En value=-0.5}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=nn}
C {lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 80 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} -40 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {res.sym} 200 -100 0 0 {name=Rp value="50 noisy=0" m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l13 sig_type=std_logic lab=np}
C {lab_pin.sym} 200 -70 0 0 {name=l14 sig_type=std_logic lab=P}
C {res.sym} 200 100 0 0 {name=Rn value="50 noisy=0" m=1}
C {lab_pin.sym} 200 70 0 0 {name=l15 sig_type=std_logic lab=nn}
C {lab_pin.sym} 200 130 0 0 {name=l16 sig_type=std_logic lab=N}
T {Ideal balun: P - N follows IN, 50 ohm per side without noise} -400 -320 0 0 0.3 0.3 {}
