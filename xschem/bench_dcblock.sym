v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xblock"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -5 -40 {}
L 4 5 -40 60 -40 {}
L 4 -60 40 -5 40 {}
L 4 5 40 60 40 {}
L 4 -5 -50 -5 -30 {}
L 4 5 -50 5 -30 {}
L 4 -5 30 -5 50 {}
L 4 5 30 5 50 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=AP dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=AN dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=BP dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=BN dir=inout}
T {DC block} -30 -10 0 0 0.2 0.2 {}
T {@name} -35 -80 0 0 0.2 0.2 {}
