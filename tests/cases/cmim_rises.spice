* 10 um square cap_cmim behind 1.5 nH: C rises from 1.0091 times the estimate at 1 GHz to 1.2894 at 5 GHz
.subckt lomprim_cmim_ref PLUS MINUS
L1 PLUS top 1.5n
X0 top MINUS cap_cmim l=10u w=10u
.ends lomprim_cmim_ref
