* Cut off before .ends
.subckt lomprim_neutcap INP INN OUTP OUTN
X0 INP__t0 OUTN__t0 cap_cmim l=5u w=5u
X1 INN__t0 OUTP__t0 cap_cmim l=5u
+ w=5u
Rw0 INP INP__t0 12.5
