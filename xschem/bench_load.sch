v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=N}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {capa.sym} 0 -100 0 0 {name=Cp value=50f m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l4 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 -70 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {capa.sym} 0 100 0 0 {name=Cn value=50f m=1}
C {lab_pin.sym} 0 70 0 0 {name=l6 sig_type=std_logic lab=N}
C {lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {50 fF per side, the mixer that follows} -400 -320 0 0 0.3 0.3 {}
