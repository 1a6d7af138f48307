v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 80 30 60 30 {}
L 4 80 -30 60 -30 {}
L 4 -80 30 -60 30 {}
L 4 -50 -30 50 30 {}
L 4 -50 30 50 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=INN dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=OUTP dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTN dir=inout}
T {INP} -55 -45 0 0 0.2 0.2 {}
T {OUTP} -55 35 0 0 0.2 0.2 {}
T {OUTN} 55 -45 0 1 0.2 0.2 {}
T {INN} 55 35 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {}
T {@name} 0 -90 0 0 0.2 0.2 {}
