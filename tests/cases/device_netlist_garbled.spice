** the small LNA with the drain of one MP1 finger missing
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O IBIAS:I VDD:B VSS:B
MMP1[2] DP PGATE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MP1[1] PGATE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MMN1[2] DP INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MN1[1] DP INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
+ ad=0.19p pd=1.38u as=0.19p ps=1.38u
RRF1 DP INP 443.27 $SUB=VSS $[rppd] w=2e-6 l=3.15e-6 b=0 m=1
RRS1 DP OUTP 30.41 $SUB=VSS $[rppd]
+ w=7e-6 l=0.55e-6 b=0 m=1
CCC1A INP PGATE1 cap_cmim w=25u l=25u m=1
RRB1 PGATE1 IBIAS 19993.3 $SUB=VSS $[rhigh] w=1e-6 l=14e-6 b=0 m=1
CCN1 INP DN cap_cmim w=5.7u l=5.7u m=1
MMP2[2] DN PGATE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MP2[1] DN PGATE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MMN2[2] DN INN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
MN2[1] DN INN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.19p pd=1.38u as=0.19p ps=1.38u
RRF2 DN INN 443.27 $SUB=VSS $[rppd] w=2e-6 l=3.15e-6 b=0 m=1
RRS2 DN OUTN 30.41 $SUB=VSS $[rppd] w=7e-6 l=0.55e-6 b=0 m=1
CCC2A INN PGATE2 cap_cmim w=25u l=25u m=1
RRB2 PGATE2 IBIAS 19993.3 $SUB=VSS $[rhigh] w=1e-6 l=14e-6 b=0 m=1
CCN2 INN DP cap_cmim w=5.7u l=5.7u m=1
MMRA MRMID IBIAS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MMRB IBIAS IBIAS MRMID VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends
