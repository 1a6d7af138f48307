v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -10 {}
L 4 0 10 0 60 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=PLUS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=MINUS dir=inout}
T {PLUS} 5 -45 0 0 0.2 0.2 {}
T {MINUS} 5 30 0 0 0.2 0.2 {}
T {@symname} 30 -10 0 0 0.2 0.2 {}
T {@name} 30 10 0 0 0.2 0.2 {}
