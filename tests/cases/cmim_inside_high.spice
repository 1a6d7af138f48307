* 10 um square cap_cmim (151.6 fF) and 37.88484 fF beside it: 1.2499 times the estimate
.subckt lomprim_cmim_ref PLUS MINUS
X0 PLUS MINUS cap_cmim l=10u w=10u
C1 PLUS MINUS 37.88484f
.ends lomprim_cmim_ref
