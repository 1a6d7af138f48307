v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xload"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 40 -40 40 {}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=P dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=N dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {P} -35 -45 0 0 0.2 0.2 {}
T {N} -35 35 0 0 0.2 0.2 {}
T {2 x 50f} -30 -10 0 0 0.2 0.2 {}
T {@name} -35 -80 0 0 0.2 0.2 {}
