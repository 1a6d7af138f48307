v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 0 0 {lab=SIG}
N -60 60 0 60 {lab=VSS}
C {iopin.sym} -60 0 0 1 {name=p1 lab=SIG}
C {iopin.sym} -60 60 0 1 {name=p2 lab=VSS}
C {lab_pin.sym} 0 0 0 1 {name=p3 sig_type=std_logic lab=SIG}
C {lab_pin.sym} 0 60 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {Metal1 strip shield tied to VSS under the Metal3 route SIG. The cell holds no device.} -60 -60 0 0 0.3 0.3 {}
