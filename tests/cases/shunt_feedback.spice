* Transconductor with shunt feedback: 40 mS, 500 ohm from output to input, 100 ohm load per side
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
gp OUTP VSS INP VSS 40m
gn OUTN VSS INN VSS 40m
rfp OUTP INP 500
rfn OUTN INN 500
rloadp OUTP VSS 100
rloadn OUTN VSS 100
.ends
