* Per side: 50 ohm at the input, 500 ohm and a 200 ohm + 1 pF branch at the output, 50 mS forward and 1 mS reverse
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 500
routn OUTN VSS 500
rbranchp OUTP BRANCHP 200
rbranchn OUTN BRANCHN 200
cbranchp BRANCHP VSS 1p
cbranchn BRANCHN VSS 1p
gforwardp OUTP VSS INP VSS 50m
gforwardn OUTN VSS INN VSS 50m
greversep INP VSS OUTP VSS 1m
greversen INN VSS OUTN VSS 1m
.ends
