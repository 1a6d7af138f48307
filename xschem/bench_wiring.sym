v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xwiring"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INP dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=INN dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=OUTP dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=OUTN dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {INP} -55 -45 0 0 0.2 0.2 {}
T {INN} -55 35 0 0 0.2 0.2 {}
T {OUTP} 55 -45 0 1 0.2 0.2 {}
T {OUTN} 55 35 0 1 0.2 0.2 {}
T {VSS} 0 45 2 1 0.2 0.2 {}
T {wiring} 0 -10 0 0 0.25 0.25 {}
T {@name} 0 -80 0 0 0.2 0.2 {}
