v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xport"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=N dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {P} -55 -45 0 0 0.2 0.2 {}
T {N} -55 35 0 0 0.2 0.2 {}
T {IN} 55 -5 0 1 0.2 0.2 {}
T {VSS} 0 55 2 1 0.2 0.2 {}
T {cm port} -30 -35 0 0 0.2 0.2 {}
T {2 x 50 in phase} -45 -15 0 0 0.15 0.15 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
