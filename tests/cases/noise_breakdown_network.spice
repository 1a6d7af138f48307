* Two resistive dividers of known noise, one a side, with the names of extracted wiring and float ties
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
Rw0 VDD IBIAS 1k
Rw1 INP OUTP 200
Rw2 INN OUTN 300
Rw3 OUTP VSS 100
Rw4 OUTN VSS 400
Rfloat0 net_1_5 0 1e15
.ends
