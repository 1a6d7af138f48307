* Wiring alone, with no cap_cmim
.subckt lomprim_cmim_ref PLUS MINUS
Cw0 MINUS PLUS 0.69f
Rw0 PLUS PLUS_t0 0.024
.ends lomprim_cmim_ref
