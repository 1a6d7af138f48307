* 10 um square cap_cmim (151.6 fF) in series with 455.0427 fF: 0.7501 times the estimate
.subckt lomprim_cmim_ref PLUS MINUS
X0 PLUS mid cap_cmim l=10u w=10u
C1 mid MINUS 455.0427f
Rfloat0 mid 0 1e15
.ends lomprim_cmim_ref
