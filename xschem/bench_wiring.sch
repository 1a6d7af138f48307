v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {capa.sym} 0 -100 0 0 {name=Cinp value=\{cwire_in\} m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {capa.sym} 100 -100 0 0 {name=Cinn value=\{cwire_in\} m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 100 -70 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {capa.sym} 200 -100 0 0 {name=Coutp value=\{cwire_out\} m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 200 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 300 -100 0 0 {name=Coutn value=\{cwire_out\} m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 -70 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Wiring allowance at the DUT pins, zero unless a run sets cwire_in and cwire_out} -400 -320 0 0 0.3 0.3 {}
