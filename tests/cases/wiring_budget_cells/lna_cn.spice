* lna_cn, hand-written for the wiring budget test
.subckt lna_cn INP INN OUTP OUTN
Cw0 INP untied_substrate 0.4f
Cw1 INN untied_substrate 0.4f
Cw2 OUTP untied_substrate 0.3f
Cw3 OUTN untied_substrate 0.3f
Cw4 INP OUTP 0.1f
Cw5 INN OUTN 0.1f
Cw6 INP OUTN 1f
Cw7 INN OUTP 1f
X0 INP OUTN cap_cmim w=5u l=5u
X1 INN OUTP cap_cmim w=5u l=5u
Rsubstrate untied_substrate 0 1m
.ends
