* Two sides of two fingers each, side A with 10 fF more gate-drain wiring than side B
.subckt split_pair DA DB GA GB S VSS
X0 DA GA__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 S GA__t1 DA VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 DB GB__t0 S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 S GB__t1 DB VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 S S S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.13u pre_layout=0
R0 GA GA__t0 20
R1 GA GA__t1 20
R2 GB GB__t0 20
R3 GB GB__t1 20
C0 GA DA 10f
C1 GA GB 5f
C2 DA DB 3f
.ends split_pair
