* Per side: 200 ohm and a 100 ohm + 5 nH branch at the input, 125 ohm at the output, 40 mS forward and -4 mS reverse
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 200
rinn INN VSS 200
rbranchp INP BRANCHP 100
rbranchn INN BRANCHN 100
lbranchp BRANCHP VSS 5n
lbranchn BRANCHN VSS 5n
routp OUTP VSS 125
routn OUTN VSS 125
gforwardp OUTP VSS INP VSS 40m
gforwardn OUTN VSS INN VSS 40m
greversep VSS INP OUTP VSS 4m
greversen VSS INN OUTN VSS 4m
.ends
