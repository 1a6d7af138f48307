* A pair whose side B drain is no port
.subckt split_pair DA GA GB S VSS
X0 DA GA__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 DB GB__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
R0 GA GA__t0 20
R1 GB GB__t0 20
.ends split_pair
