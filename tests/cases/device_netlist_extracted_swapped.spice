* the extracted cells with the gate ports of lna_mn swapped
.subckt lna_mn DA DB GB GA S VSS
X0 DA__t0 GA__t0 S__t0 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 S__t0 GB__t0 DB__t0 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 DA DA__t0 2.5
Rw1 GA GA__t0 15
Rw2 GB GB__t0 15
Rw3 DB DB__t0 2.5
Rw4 S S__t0 1.5
Cw0 GA__t0 GB__t0 1e-15
Cw1 DA__t0 VSS 2e-16
.ends lna_mn
.subckt lna_mp DA DB GA GB S VDD
X0 DA__t0 GA S__t0 VDD__t0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 S__t0 GB DB VDD__t0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 DA DA__t0 2.5
Rw1 S S__t0 1.5
Rw2 VDD VDD__t0 3
Cw0 DA__t0 untied_substrate 3e-16
Cw1 VDD__t0 untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends lna_mp
.subckt lna_mr S D G MID VDD
X0 MID G S VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 D G MID VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 G VDD 1e-15
.ends lna_mr
.subckt lna_cn INP INN OUTP OUTN
X0 INP OUTN__t0 cap_cmim l=2.83u w=2.83u
X1 INN OUTP__t0 cap_cmim l=2.83u w=2.83u
Rw0 OUTN OUTN__t0 12
Rw1 OUTP OUTP__t0 12
Cw0 INP untied_substrate 1.6e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends lna_cn
