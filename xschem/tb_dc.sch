v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply current at the operating point, mirror branch included} -600 -460 0 0 0.3 0.3 {}
C {vsource.sym} -200 -300 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -200 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 -270 0 0 {name=l2 lab=GND}
C {isource.sym} -100 -300 0 0 {name=Ibias value=\{ibias\}}
C {lab_pin.sym} -100 -330 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {gnd.sym} -100 -270 0 0 {name=l4 lab=GND}
C {lna.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -40 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 40 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -100 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 100 0 0 {name=l11 lab=GND}
C {vsource.sym} -560 0 0 0 {name=Vin value="dc 0 ac 1"}
C {lab_pin.sym} -560 -30 0 0 {name=l12 sig_type=std_logic lab=src}
C {gnd.sym} -560 30 0 0 {name=l13 lab=GND}
C {bench_balun.sym} -400 0 0 0 {name=xsource}
C {lab_pin.sym} -480 0 0 0 {name=l14 sig_type=std_logic lab=src}
C {lab_pin.sym} -320 -40 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} -320 40 0 0 {name=l16 sig_type=std_logic lab=bn}
C {gnd.sym} -400 80 0 0 {name=l17 lab=GND}
C {bench_dcblock.sym} -200 0 0 0 {name=xblockin}
C {lab_pin.sym} -260 -40 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} -260 40 0 0 {name=l19 sig_type=std_logic lab=bn}
C {lab_pin.sym} -140 -40 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 40 0 0 {name=l21 sig_type=std_logic lab=inn}
C {bench_load.sym} 200 200 0 0 {name=xload}
C {lab_pin.sym} 140 160 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 240 0 0 {name=l23 sig_type=std_logic lab=outn}
C {gnd.sym} 200 280 0 0 {name=l24 lab=GND}
C {code_shown.sym} -600 400 0 0 {name=control only_toplevel=false
value="
.control
op
let idd_ma = -i(vdd)*1000
print idd_ma
.endc
"}
