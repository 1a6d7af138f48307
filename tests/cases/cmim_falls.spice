* 10 um square cap_cmim beside 48.5 fF behind 984 ohm: C falls from 1.2935 times the estimate at 1 GHz to 1.0985 at 5 GHz
.subckt lomprim_cmim_ref PLUS MINUS
X0 PLUS MINUS cap_cmim l=10u w=10u
R1 PLUS lossy 984
C1 lossy MINUS 48.5f
.ends lomprim_cmim_ref
