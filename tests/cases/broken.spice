* An element that ngspice refuses: a resistor without a value
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 50
rinn INN VSS 50
routp OUTP
routn OUTN VSS 1k
.ends
