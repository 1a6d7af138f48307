* lna_mp, hand-written for the wiring budget test
.subckt lna_mp DA DB GA GB S VDD
Cw0 DA VDD 6f
Cw1 DB VDD 6f
Cw2 DA GA 1.5f
Cw3 DB GB 1.5f
Cw4 DA untied_substrate 0.5f
Cw5 DB untied_substrate 0.5f
X0 DA GA S VDD sg13_lv_pmos w=1u l=0.13u
X1 DB GB S VDD sg13_lv_pmos w=1u l=0.13u
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends
