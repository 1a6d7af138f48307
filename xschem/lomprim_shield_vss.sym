v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 30 0 50 {}
L 4 -30 10 30 10 {}
L 4 -30 20 30 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=SIG dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {SIG} -35 -5 0 0 0.2 0.2 {}
T {VSS} 0 25 2 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.2 0.2 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
