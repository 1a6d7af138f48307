* Capacitors only, as Magic writes the slotted capacitor: 90 fF between the plates, one floating strip
.subckt lomprim_slotcap PLUS MINUS
Cw0 MINUS PLUS 9e-14
Cw1 PLUS untied_substrate 15f
Cw2 MINUS untied_substrate 5f
Cw3 PLUS net_strip 0.5f
Cw4 MINUS net_strip
+ 0.5f
Cw5 net_strip untied_substrate 0.75f
Rfloat0 net_strip 0 1e15
Rsubstrate untied_substrate 0 1m
.ends lomprim_slotcap
