v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -10 0 {}
L 4 10 0 60 0 {}
L 4 -10 -20 -10 20 {}
L 4 10 -20 10 20 {}
L 4 -30 30 30 30 {}
L 4 -30 35 30 35 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PLUS dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=MINUS dir=inout}
T {PLUS} -55 -15 0 0 0.2 0.2 {}
T {MINUS} 55 -15 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.2 0.2 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
