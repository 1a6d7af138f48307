* Both branches 5 um x 5 um (38.3 fF by the kit formula) and 0.3 fF of wiring
.subckt lomprim_neutcap INP INN OUTP OUTN
X0 INP__t0 OUTN__t0 cap_cmim l=5u w=5u
X1 INN__t0 OUTP__t0 cap_cmim l=5u
+ w=5u
Rw0 INP INP__t0 12.5
Rw1 OUTN OUTN__t0 12.5
Rw2 INN INN__t0 12.5
Rw3 OUTP OUTP__t0 12.5
Cw0 INP__t0 OUTN 0.2f
Cw1 INN OUTP__t0 2e-16
Cw2 INP OUTN__t0 0.1f
Cw3 INN__t0 OUTP 1e-16
Cw4 INP INN 1.5f
Cw5 OUTN__t0 untied_substrate 0.7f
.ends lomprim_neutcap
