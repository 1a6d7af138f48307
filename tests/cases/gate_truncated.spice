* A netlist cut off before its .ends
.subckt lomprim_nmos16 D G S VSS
X0 D G__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 G G__t0 15.0005
