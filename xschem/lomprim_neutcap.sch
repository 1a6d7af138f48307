v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=C2 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 30 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C3 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 160 30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 30 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C5 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C6 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 30 0 0 {name=l12 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C7 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 30 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C8 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=OUTP}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=INP}
C {lab_pin.sym} -120 -60 0 1 {name=l17 sig_type=std_logic lab=INP}
C {iopin.sym} -120 -20 0 1 {name=p2 lab=INN}
C {lab_pin.sym} -120 -20 0 1 {name=l18 sig_type=std_logic lab=INN}
C {iopin.sym} -120 20 0 1 {name=p3 lab=OUTP}
C {lab_pin.sym} -120 20 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {iopin.sym} -120 60 0 1 {name=p4 lab=OUTN}
C {lab_pin.sym} -120 60 0 1 {name=l20 sig_type=std_logic lab=OUTN}
T {Neutralisation pair: branch 1 joins INP (top plates) to OUTN, branch 2 joins INN to OUTP, each four 3.37 um x 3.37 um cap_cmim units, 70.30 fF by the kit's model.} -120 -140 0 0 0.3 0.3 {}
