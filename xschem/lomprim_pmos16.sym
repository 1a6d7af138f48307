v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 40 -30 60 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 30 60 30 {}
L 4 0 50 0 70 {}
B 5 57.5 -32.5 62.5 -27.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 57.5 27.5 62.5 32.5 {name=S dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VDD dir=inout}
T {D} 35 -35 0 1 0.2 0.2 {}
T {G} -35 -5 0 0 0.2 0.2 {}
T {S} 35 25 0 1 0.2 0.2 {}
T {VDD} 0 45 2 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {}
T {@name} 0 -90 0 0 0.2 0.2 {}
