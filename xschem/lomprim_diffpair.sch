v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MB l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=GB}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} -120 -100 0 1 {name=p1 lab=DA}
C {iopin.sym} -120 -70 0 1 {name=p2 lab=DB}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=GA}
C {ipin.sym} -120 -10 0 0 {name=p4 lab=GB}
C {iopin.sym} -120 20 0 1 {name=p5 lab=S}
C {iopin.sym} -120 50 0 1 {name=p6 lab=VSS}
T {Differential pair: MA and MB, each 8 fingers of 1 um at L = 0.13 um, common source S, body on VSS} -120 -180 0 0 0.3 0.3 {}
