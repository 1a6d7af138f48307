v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rollett K and gain of the common-mode two-port, both inputs and both outputs in phase, 25 ohm common mode} -600 -460 0 0 0.3 0.3 {}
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
C {bench_cmport.sym} -400 0 0 1 {name=xsource}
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
C {bench_dcblock.sym} 200 0 0 0 {name=xblockout}
C {lab_pin.sym} 140 -40 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 40 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 -40 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} 260 40 0 0 {name=l28 sig_type=std_logic lab=on}
C {bench_cmport.sym} 400 0 0 0 {name=xport}
C {lab_pin.sym} 320 -40 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 40 0 0 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 0 0 0 {name=l31 sig_type=std_logic lab=rev}
C {gnd.sym} 400 80 0 0 {name=l32 lab=GND}
C {vsource.sym} 560 0 0 0 {name=Vrev value="dc 0 ac 0"}
C {lab_pin.sym} 560 -30 0 0 {name=l33 sig_type=std_logic lab=rev}
C {gnd.sym} 560 30 0 0 {name=l34 lab=GND}
C {bench_wiring.sym} 0 -400 0 0 {name=xwiring}
C {lab_pin.sym} -60 -440 0 0 {name=lw1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 -360 0 0 {name=lw2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 -440 0 1 {name=lw3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 -360 0 1 {name=lw4 sig_type=std_logic lab=outn}
C {gnd.sym} 0 -340 0 0 {name=lw5 lab=GND}
C {code_shown.sym} -600 400 0 0 {name=control only_toplevel=false
value="
* wiring allowance, zero unless a run sets it
.param cwire_in=0 cwire_out=0

.control
* common-mode two-port, 50 ohm per side (25 ohm common mode) at both ports, driven at port 1
ac dec 100 1e7 5e10
let s11 = (v(bp)+v(bn))/v(src) - 1
let s21 = (v(op)+v(on))/v(src)

* driven at port 2
alter vin acmag=0
alter vrev acmag=1
ac dec 100 1e7 5e10
let s22 = (v(op)+v(on))/v(rev) - 1
let s12 = (v(bp)+v(bn))/v(rev)

* Rollett K, and the frequency of its minimum
let s11 = ac1.s11
let s21 = ac1.s21
let delta = s11*s22 - s12*s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let k_min = vecmin(rollett)
let k_min_ghz = vecmax(real(frequency)*(rollett le k_min))/1e9
print k_min
print k_min_ghz

* operating condition: the port opened, the outputs carry only their loads
alter vin acmag=1
alter vrev acmag=0
alter r.xport.rp resistance=1e12
alter r.xport.rn resistance=1e12
ac lin 1 1e9 1e9
let gain_db = db((v(outp)+v(outn))/(v(inp)+v(inn)))
print gain_db
.endc
"}
