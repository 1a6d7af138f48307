* Resistive L pad per side: 50 ohm in series, 100 ohm to VSS at the output
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rseriesp INP OUTP 50
rseriesn INN OUTN 50
rshuntp OUTP VSS 100
rshuntn OUTN VSS 100
.ends
