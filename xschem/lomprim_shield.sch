v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 0 0 {lab=SIG}
C {iopin.sym} -60 0 0 1 {name=p1 lab=SIG}
C {lab_pin.sym} 0 0 0 1 {name=p2 sig_type=std_logic lab=SIG}
T {Floating Metal1 strip shield under the Metal3 route SIG. The strips are unconnected, so the cell holds no device.} -60 -60 0 0 0.3 0.3 {}
