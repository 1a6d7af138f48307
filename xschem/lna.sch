v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MP1[120:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N -380 -190 -380 -220 {lab=VDD}
C {lab_pin.sym} -380 -220 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -420 -160 -460 -160 {lab=PGATE1}
C {lab_pin.sym} -460 -160 0 0 {name=l2 sig_type=std_logic lab=PGATE1}
N -380 -160 -340 -160 {lab=VDD}
C {lab_pin.sym} -340 -160 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MN1[170:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N -380 70 -380 100 {lab=VSS}
C {lab_pin.sym} -380 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -420 40 -460 40 {lab=INP}
C {lab_pin.sym} -460 40 0 0 {name=l5 sig_type=std_logic lab=INP}
N -380 40 -340 40 {lab=VSS}
C {lab_pin.sym} -340 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -380 -130 -380 -60 {lab=DP}
N -380 -60 -380 10 {lab=DP}
N -380 -60 -320 -60 {lab=DP}
C {lab_pin.sym} -320 -60 0 1 {name=l7 sig_type=std_logic lab=DP}
C {sg13g2_pr/rppd.sym} -240 -60 0 0 {name=RF1 w=1.82e-6 l=3.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N -240 -90 -240 -120 {lab=DP}
C {lab_pin.sym} -240 -120 0 0 {name=l8 sig_type=std_logic lab=DP}
N -240 -30 -240 0 {lab=INP}
C {lab_pin.sym} -240 0 0 0 {name=l9 sig_type=std_logic lab=INP}
C {sg13g2_pr/rppd.sym} -140 -60 0 0 {name=RS1 w=7e-6 l=0.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N -140 -90 -140 -120 {lab=DP}
C {lab_pin.sym} -140 -120 0 0 {name=l10 sig_type=std_logic lab=DP}
N -140 -30 -140 0 {lab=OUTP}
C {lab_pin.sym} -140 0 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} -560 220 0 0 {name=CC1A model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N -560 190 -560 160 {lab=INP}
C {lab_pin.sym} -560 160 0 0 {name=l12 sig_type=std_logic lab=INP}
N -560 250 -560 280 {lab=PGATE1}
C {lab_pin.sym} -560 280 0 0 {name=l13 sig_type=std_logic lab=PGATE1}
C {sg13g2_pr/cap_cmim.sym} -460 220 0 0 {name=CC1B model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N -460 190 -460 160 {lab=INP}
C {lab_pin.sym} -460 160 0 0 {name=l14 sig_type=std_logic lab=INP}
N -460 250 -460 280 {lab=PGATE1}
C {lab_pin.sym} -460 280 0 0 {name=l15 sig_type=std_logic lab=PGATE1}
C {sg13g2_pr/rhigh.sym} -360 220 0 0 {name=RB1 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"}
N -360 190 -360 160 {lab=PGATE1}
C {lab_pin.sym} -360 160 0 0 {name=l16 sig_type=std_logic lab=PGATE1}
N -360 250 -360 280 {lab=IBIAS}
C {lab_pin.sym} -360 280 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} -260 220 0 0 {name=CN1[4:1] model=cap_cmim w=2.18u l=2.18u m=1 spiceprefix=X}
N -260 190 -260 160 {lab=INP}
C {lab_pin.sym} -260 160 0 0 {name=l18 sig_type=std_logic lab=INP}
N -260 250 -260 280 {lab=DN}
C {lab_pin.sym} -260 280 0 0 {name=l19 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MP2[120:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N 420 -190 420 -220 {lab=VDD}
C {lab_pin.sym} 420 -220 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 380 -160 340 -160 {lab=PGATE2}
C {lab_pin.sym} 340 -160 0 0 {name=l21 sig_type=std_logic lab=PGATE2}
N 420 -160 460 -160 {lab=VDD}
C {lab_pin.sym} 460 -160 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MN2[170:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N 420 70 420 100 {lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 380 40 340 40 {lab=INN}
C {lab_pin.sym} 340 40 0 0 {name=l24 sig_type=std_logic lab=INN}
N 420 40 460 40 {lab=VSS}
C {lab_pin.sym} 460 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 420 -130 420 -60 {lab=DN}
N 420 -60 420 10 {lab=DN}
N 420 -60 480 -60 {lab=DN}
C {lab_pin.sym} 480 -60 0 1 {name=l26 sig_type=std_logic lab=DN}
C {sg13g2_pr/rppd.sym} 560 -60 0 0 {name=RF2 w=1.82e-6 l=3.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 560 -90 560 -120 {lab=DN}
C {lab_pin.sym} 560 -120 0 0 {name=l27 sig_type=std_logic lab=DN}
N 560 -30 560 0 {lab=INN}
C {lab_pin.sym} 560 0 0 0 {name=l28 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 660 -60 0 0 {name=RS2 w=7e-6 l=0.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 660 -90 660 -120 {lab=DN}
C {lab_pin.sym} 660 -120 0 0 {name=l29 sig_type=std_logic lab=DN}
N 660 -30 660 0 {lab=OUTN}
C {lab_pin.sym} 660 0 0 0 {name=l30 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 240 220 0 0 {name=CC2A model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 240 190 240 160 {lab=INN}
C {lab_pin.sym} 240 160 0 0 {name=l31 sig_type=std_logic lab=INN}
N 240 250 240 280 {lab=PGATE2}
C {lab_pin.sym} 240 280 0 0 {name=l32 sig_type=std_logic lab=PGATE2}
C {sg13g2_pr/cap_cmim.sym} 340 220 0 0 {name=CC2B model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 340 190 340 160 {lab=INN}
C {lab_pin.sym} 340 160 0 0 {name=l33 sig_type=std_logic lab=INN}
N 340 250 340 280 {lab=PGATE2}
C {lab_pin.sym} 340 280 0 0 {name=l34 sig_type=std_logic lab=PGATE2}
C {sg13g2_pr/rhigh.sym} 440 220 0 0 {name=RB2 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"}
N 440 190 440 160 {lab=PGATE2}
C {lab_pin.sym} 440 160 0 0 {name=l35 sig_type=std_logic lab=PGATE2}
N 440 250 440 280 {lab=IBIAS}
C {lab_pin.sym} 440 280 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} 540 220 0 0 {name=CN2[4:1] model=cap_cmim w=2.18u l=2.18u m=1 spiceprefix=X}
N 540 190 540 160 {lab=INN}
C {lab_pin.sym} 540 160 0 0 {name=l37 sig_type=std_logic lab=INN}
N 540 250 540 280 {lab=DP}
C {lab_pin.sym} 540 280 0 0 {name=l38 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=MRA[11:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N -80 -190 -80 -220 {lab=VDD}
C {lab_pin.sym} -80 -220 0 0 {name=l39 sig_type=std_logic lab=VDD}
N -80 -130 -80 -100 {lab=MRMID}
C {lab_pin.sym} -80 -100 0 0 {name=l40 sig_type=std_logic lab=MRMID}
N -120 -160 -160 -160 {lab=IBIAS}
C {lab_pin.sym} -160 -160 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
N -80 -160 -40 -160 {lab=VDD}
C {lab_pin.sym} -40 -160 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MRB[11:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N 120 -190 120 -220 {lab=MRMID}
C {lab_pin.sym} 120 -220 0 0 {name=l43 sig_type=std_logic lab=MRMID}
N 120 -130 120 -100 {lab=IBIAS}
C {lab_pin.sym} 120 -100 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
N 80 -160 40 -160 {lab=IBIAS}
C {lab_pin.sym} 40 -160 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
N 120 -160 160 -160 {lab=VDD}
C {lab_pin.sym} 160 -160 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -440 0 0 {name=MRDA[1:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N -80 -470 -80 -500 {lab=MRMID}
C {lab_pin.sym} -80 -500 0 0 {name=l47 sig_type=std_logic lab=MRMID}
N -80 -410 -80 -380 {lab=MRMID}
C {lab_pin.sym} -80 -380 0 0 {name=l48 sig_type=std_logic lab=MRMID}
N -120 -440 -160 -440 {lab=VDD}
C {lab_pin.sym} -160 -440 0 0 {name=l49 sig_type=std_logic lab=VDD}
N -80 -440 -40 -440 {lab=VDD}
C {lab_pin.sym} -40 -440 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=MRDB[1:1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=0.19p pd=1.38u as=0.19p ps=1.38u"}
N 120 -470 120 -500 {lab=IBIAS}
C {lab_pin.sym} 120 -500 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
N 120 -410 120 -380 {lab=IBIAS}
C {lab_pin.sym} 120 -380 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
N 80 -440 40 -440 {lab=MRMID}
C {lab_pin.sym} 40 -440 0 0 {name=l53 sig_type=std_logic lab=MRMID}
N 120 -440 160 -440 {lab=VDD}
C {lab_pin.sym} 160 -440 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {ipin.sym} -900 -200 0 0 {name=p1 lab=INP}
N -900 -200 -860 -200 {lab=INP}
C {lab_pin.sym} -860 -200 0 1 {name=l55 sig_type=std_logic lab=INP}
C {ipin.sym} -900 -160 0 0 {name=p2 lab=INN}
N -900 -160 -860 -160 {lab=INN}
C {lab_pin.sym} -860 -160 0 1 {name=l56 sig_type=std_logic lab=INN}
C {opin.sym} -900 -120 0 0 {name=p3 lab=OUTP}
N -900 -120 -860 -120 {lab=OUTP}
C {lab_pin.sym} -860 -120 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {opin.sym} -900 -80 0 0 {name=p4 lab=OUTN}
N -900 -80 -860 -80 {lab=OUTN}
C {lab_pin.sym} -860 -80 0 1 {name=l58 sig_type=std_logic lab=OUTN}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=IBIAS}
N -900 -40 -860 -40 {lab=IBIAS}
C {lab_pin.sym} -860 -40 0 1 {name=l59 sig_type=std_logic lab=IBIAS}
C {iopin.sym} -900 0 0 0 {name=p6 lab=VDD}
N -900 0 -860 0 {lab=VDD}
C {lab_pin.sym} -860 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {iopin.sym} -900 40 0 0 {name=p7 lab=VSS}
N -900 40 -860 40 {lab=VSS}
C {lab_pin.sym} -860 40 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {xschem 3.4.7 leaves the kit's expr_eng() resistor value unevaluated, so RF and RB carry the same formula in expr().} -900 360 0 0 0.3 0.3 {}
T {Each CC is two 25 um plates, since the kit's Magic cap_cmim generator stops at 30 um a side.} -900 400 0 0 0.3 0.3 {}
T {Each CN is the unit plates that lomprim_neutcap draws for its branch.} -900 480 0 0 0.3 0.3 {}
T {Shared mirror: IBIAS sinks the reference current out of a diode of two series MR groups.} -160 -320 0 0 0.3 0.3 {}
T {One instance per finger with shared diffusion, as extraction gives them, so that mismatch is drawn per finger.} -900 440 0 0 0.3 0.3 {}
T {Generated by scripts/lna_schematic.py; change the script, not this file.} -900 -300 0 0 0.3 0.3 {}
