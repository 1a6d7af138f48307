* MINUS is no port
.subckt lomprim_slotcap PLUS MIN
Cw0 MIN PLUS 90f
.ends lomprim_slotcap
