v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise figure at 1 GHz, referred to a 290 K source} -600 -460 0 0 0.3 0.3 {}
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
* ngspice has no noise analysis with KLU, which signoff/lna.toml selects for the other benches.
option sparse
noise v(outp,outn) vin lin 1 1e9 1e9 1
setplot noise1

* F = 1 + added noise / noise of a 100 ohm source at t0, the source itself noiseless
let t0 = 290
let kb = 1.380649e-23
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kb*t0*100))
print nf_db
set filetype=ascii
write noise_parts.raw all
.endc
"}
