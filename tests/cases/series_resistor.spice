* 50 ohm from each input to its output, and 1 kohm from each input to VSS
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rp INP OUTP 50
rn INN OUTN 50
rshuntp INP VSS 1k
rshuntn INN VSS 1k
.ends
