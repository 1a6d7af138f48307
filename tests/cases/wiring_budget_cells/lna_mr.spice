* lna_mr, hand-written for the wiring budget test
.subckt lna_mr S D G MID VDD
Cw0 D VDD 1f
Cw1 MID untied_substrate 0.2f
X0 MID G S VDD sg13_lv_pmos w=1u l=0.13u
X1 D G MID VDD sg13_lv_pmos w=1u l=0.13u
Rsubstrate untied_substrate 0 1m
.ends
