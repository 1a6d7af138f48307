* A capacitor value that is no number
.subckt lomprim_slotcap PLUS MINUS
Cw0 MINUS PLUS five
Rsubstrate untied_substrate 0 1m
.ends lomprim_slotcap
