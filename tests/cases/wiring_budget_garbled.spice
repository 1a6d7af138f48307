* the small LNA of wiring_budget_lna.spice with one capacitor line cut short
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
XMN1 DP INP__g1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN2 DN INN__g1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1 DP PGATE1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 DN PGATE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRA MRMID IBIAS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRB IBIAS IBIAS MRMID VDD sg13_lv_pmos w=1u l=0.13u
XCN1 INP DN cap_cmim w=5u l=5u
XCN2 INN DP cap_cmim w=5u l=5u
XCC1 INP PGATE1 cap_cmim w=25u l=25u
XCC2 INN PGATE2 cap_cmim w=25u l=25u
XRF1 DP INP rppd w=2u l=3.15u
XRF2 DN INN rppd w=2u l=3.15u
XRS1 DP__s1 OUTP__s1 rppd w=7u l=0.55u
XRS2 DN__s1 OUTN__s1 rppd w=7u l=0.55u
XRB1 PGATE1 IBIAS rhigh w=1u l=14u
XRB2 PGATE2 IBIAS rhigh w=1u l=14u
Rw0 INP INP__g1 10
Rw1 INP INP__p1 2
Rw2 INN INN__g1 10
Rw3 INN INN__p1 2
Rw4 DP DP__s1 1
Rw5 DN DN__s1 1
Rw6 OUTP OUTP__s1 1
Rw7 OUTN OUTN__s1 1
Rfloat0 untied_substrate 0 1e15
Rfloat1 FLOAT1 0 1e15
Rsubstrate untied_substrate 0 1m
Cw0 INP__g1 VSS 3f
Cw1 INP VSS 4f
Cw2 INN__g1 VSS 3f
Cw3 INN VSS 4f
Cw4 DP INP__g1 2f
Cw5 DN INN 2f
Cw6 DP VSS 5f
Cw7 DN__s1 VSS 5f
Cw8 INP INN 0.1f
Cw9 DP VDD 6f
Cw10 DN VDD 6f
Cw11 DP PGATE1 1.5f
Cw12 DN PGATE2 1.5f
Cw13 DP untied_substrate 0.5f
Cw14 DN untied_substrate 0.5f
Cw15 IBIAS VDD 1f
Cw16 MRMID untied_substrate 0.2f
Cw17 INP untied_substrate 0.4f
Cw18 INN untied_substrate 0.4f
Cw19 DP untied_substrate 0.3f
Cw20 DN untied_substrate 0.3f
Cw21 INP DP 0.1f
Cw22 INN DN 0.1f
Cw23 INP DN 1f
Cw24 INN DP 1f
Cr0 INP__p1 VSS
Cr1 INP__p1 untied_substrate 2.5f
Cr2 INP IBIAS 0.5f
Cr3 INN__p1 VSS 11f
Cr4 INN__p1 untied_substrate 1.5f
Cr5 OUTP__s1 VSS 7f
Cr6 OUTP VDD 1f
Cr7 OUTN__s1 VSS 6f
Cr8 DP__s1 VSS 4f
Cr9 DN__s1 VSS 3.5f
Cr10 INP__p1 OUTP__s1 0.6f
Cr11 INP DP__s1 0.2f
Cr12 INN__p1 OUTN 0.5f
Cr13 INP FLOAT1 3f
Cr14 INP__p1 INN__p1 0.8f
Cr15 OUTP OUTN 0.4f
.ends
