v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 40 80 40 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=IBIAS dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {INP} -75 -45 0 0 0.2 0.2 {}
T {INN} -75 35 0 0 0.2 0.2 {}
T {OUTP} 75 -45 0 1 0.2 0.2 {}
T {OUTN} 75 35 0 1 0.2 0.2 {}
T {IBIAS} -40 75 2 1 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {}
T {VSS} 40 75 2 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {}
T {@name} 0 0 0 0 0.25 0.25 {}
