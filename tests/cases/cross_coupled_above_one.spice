* Per side: 100 ohm and a 100 ohm + 5 nH branch at the input, 200 ohm at the output, 40 mS forward;
* 1 mS reverse from the other side's output, and 400 ohm between the outputs
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 100
rinn INN VSS 100
rbranchp INP BRANCHP 100
rbranchn INN BRANCHN 100
lbranchp BRANCHP VSS 5n
lbranchn BRANCHN VSS 5n
routp OUTP VSS 200
routn OUTN VSS 200
rbetween OUTP OUTN 400
gforwardp OUTP VSS INP VSS 40m
gforwardn OUTN VSS INN VSS 40m
gcrossp INP VSS OUTN VSS 1m
gcrossn INN VSS OUTP VSS 1m
.ends
