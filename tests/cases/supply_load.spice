* Known supply load: 1.2 V / 600 ohm plus the 100 uA reference drawn through IBIAS
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rsupply VDD VSS 600
rbias VDD IBIAS 1k
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends
