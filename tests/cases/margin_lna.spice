* lna, a small stand-in for signoff's extracted netlist
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
X0 dp__a_1 INP__label0xt1 VSS__label4xt0 VSS__label4xt0 sg13_lv_nmos w=1u l=0.13u
X1 dn__a_2 INN__label1xt1 VSS__label4xt0 VSS__label4xt0 sg13_lv_nmos w=1u l=0.13u
X2 INP__label0xt0 dp__a_1t5 VSS__label4xt3 rppd l=3.15u w=2u postsim=1
X3 dn__a_2t5 INN__label1xt0 VSS__label4xt2 rppd l=3.15u w=2u postsim=1
X4 OUTP__label5xt0 dp__a_1t2 VSS__label4xt3 rppd l=0.55u w=7u postsim=1
X5 dn__a_2t2 OUTN__label6xt0 VSS__label4xt0 rppd l=0.55u w=7u postsim=1
X6 INP__label0xt3 dn__a_2t7 cap_cmim l=2.18u w=2.18u
X7 INP__label0xt4 dn__a_2t8 cap_cmim l=2.18u w=2.18u
X8 INN__label1xt3 dp__a_1t7 cap_cmim l=2.18u w=2.18u
X9 INN__label1xt4 dp__a_1t8 cap_cmim l=2.18u w=2.18u
Rw0 OUTN OUTN__label6xt0 2.59869
C0 INP__label0xt0 VSS 1.2f
.ends
