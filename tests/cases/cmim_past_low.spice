* 10 um square cap_cmim (151.6 fF) in series with 454.5575 fF: 0.7499 times the estimate
.subckt lomprim_cmim_ref PLUS MINUS
X0 PLUS mid cap_cmim l=10u w=10u
C1 mid MINUS 454.5575f
Rfloat0 mid 0 1e15
.ends lomprim_cmim_ref
