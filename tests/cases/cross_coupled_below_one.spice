* Per side: 100 ohm and a 100 ohm + 1 nH || 2.8 pF trap at the input, 200 ohm at the output, 40 mS forward;
* 2 mS reverse from the other side's output, and 400 ohm between the outputs
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 100
rinn INN VSS 100
rtrapp INP TRAPP 100
rtrapn INN TRAPN 100
ltrapp TRAPP VSS 1n
ltrapn TRAPN VSS 1n
ctrapp TRAPP VSS 2.8p
ctrapn TRAPN VSS 2.8p
routp OUTP VSS 200
routn OUTN VSS 200
rbetween OUTP OUTN 400
gforwardp OUTP VSS INP VSS 40m
gforwardn OUTN VSS INN VSS 40m
gcrossp INP VSS OUTN VSS 2m
gcrossn INN VSS OUTP VSS 2m
.ends
