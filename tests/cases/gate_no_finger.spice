* Only a dummy, whose gate is on the source net
.subckt lomprim_nmos16 D G S VSS
X0 S S__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 S S__t0 10.5
Cw0 G D 1e-16
.ends lomprim_nmos16
