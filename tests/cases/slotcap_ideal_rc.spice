* 2 ohm in series with 100 fF: Re(Z) = 2 ohm, C = 100 fF, Q = 795.77 at 1 GHz
.subckt lomprim_slotcap PLUS MINUS
R1 PLUS mid 2
C1 mid MINUS 100f
.ends lomprim_slotcap
