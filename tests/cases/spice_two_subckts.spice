* Two cells in one extracted netlist
.subckt first A B
R0 A B 10
.ends first
.subckt second A B
R0 A B 10
.ends second
