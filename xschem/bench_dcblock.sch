v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=AP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=AN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=BP}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=BN}
C {capa.sym} 0 -100 0 0 {name=Cp value=1u m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=AP}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=BP}
C {capa.sym} 0 100 0 0 {name=Cn value=1u m=1}
C {lab_pin.sym} 0 70 0 0 {name=l7 sig_type=std_logic lab=AN}
C {lab_pin.sym} 0 130 0 0 {name=l8 sig_type=std_logic lab=BN}
