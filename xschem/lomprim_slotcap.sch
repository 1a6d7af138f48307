v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 0 -40 0 {lab=PLUS}
N 40 0 80 0 {lab=MINUS}
C {iopin.sym} -80 0 0 1 {name=p1 lab=PLUS}
C {iopin.sym} 80 0 0 0 {name=p2 lab=MINUS}
C {lab_pin.sym} -40 0 0 1 {name=p3 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 40 0 0 0 {name=p4 sig_type=std_logic lab=MINUS}
T {Slotted plate capacitor from PLUS (Metal3 and Metal5 plates) to MINUS (Metal4 plate) over floating Metal1 strips. It holds no kit device, so LVS compares only the two nets.} -80 -80 0 0 0.3 0.3 {}
