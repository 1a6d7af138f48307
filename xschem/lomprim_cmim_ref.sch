v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -30 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=PLUS}
C {iopin.sym} 0 80 1 0 {name=p2 lab=MINUS}
T {Reference MIM capacitor, 8.11 um x 8.11 um, 99.96 fF by the kit's model. PLUS is the top plate, MINUS the Metal5 bottom plate.} -80 -160 0 0 0.3 0.3 {}
