* A device that no kit model defines
.subckt lomprim_slotcap PLUS MINUS
Cw0 MINUS PLUS 90f
X0 PLUS MINUS nokit_cap l=10u w=10u
.ends lomprim_slotcap
