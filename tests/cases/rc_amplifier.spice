* Transconductor into an RC: 10 mS into 1 kohm and 50 fF per side
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 50
rinn INN VSS 50
gp OUTP VSS INP VSS 10m
gn OUTN VSS INN VSS 10m
rloadp OUTP VSS 1k
rloadn OUTN VSS 1k
cloadp OUTP VSS 50f
cloadn OUTN VSS 50f
.ends
