* Nothing straight between PLUS and MINUS
.subckt lomprim_slotcap PLUS MINUS
Cw1 PLUS untied_substrate 15f
Cw2 MINUS untied_substrate 5f
Rsubstrate untied_substrate 0 1m
.ends lomprim_slotcap
