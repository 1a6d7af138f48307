* One or two devices of each group, with the element names and net pieces of an extracted LNA
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
X0 dp__a_n4605_1460t1 INP__label0xt0 VSS__label4xt0 VSS sg13_lv_nmos l=0.13u w=1u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos l=0.13u w=1u pre_layout=0
X2 dp__a_n4605_1460t2 pgate1__a_n4378_4490t0 VDD VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0
X4 mrmid__a_5_6t0 IBIAS__label2xt0 VDD VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0
X5 mrmid__a_5_6t1 VDD mrmid__a_5_6t1 VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0
X6 INP__label0xt1 dp__a_n4605_1460t3 VSS__label4xt1 rppd l=3.15u w=2u postsim=1
X7 dn__a_383_960t12 OUTN__label6xt0 VSS__label4xt2 rppd l=0.55u w=7u postsim=1
X8 IBIAS__label2xt1 pgate1__a_n4378_4490t1 VSS__label4xt3 rhigh l=14u w=1u postsim=1
X9 INN__label1xt0 pgate2__a_300_11452t0 cap_cmim l=25u w=25u
X10 INP__label0xt2 dn__a_383_960t13 cap_cmim l=2.18u w=2.18u
Rw1 dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.5
Rfloat0 net_1_5_57_69 0 1e15
C0 INP__label0xt0 VSS 1.5f
C1 dp__a_n4605_1460t3 VSS 2f
.ends lna
