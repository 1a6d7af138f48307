v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two tones at 1.00 and 1.01 GHz, -30 dBm available each} -600 -460 0 0 0.3 0.3 {}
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
C {vsource.sym} -560 -80 0 0 {name=Vtone1 value="dc 0 sin(0 28.28m 1g)"}
C {lab_pin.sym} -560 -110 0 0 {name=l12 sig_type=std_logic lab=src}
C {lab_pin.sym} -560 -50 0 0 {name=l13 sig_type=std_logic lab=mid}
C {vsource.sym} -560 80 0 0 {name=Vtone2 value="dc 0 sin(0 28.28m 1.01g)"}
C {lab_pin.sym} -560 50 0 0 {name=l14 sig_type=std_logic lab=mid}
C {gnd.sym} -560 110 0 0 {name=l15 lab=GND}
C {bench_balun.sym} -400 0 0 0 {name=xsource}
C {lab_pin.sym} -480 0 0 0 {name=l16 sig_type=std_logic lab=src}
C {lab_pin.sym} -320 -40 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} -320 40 0 0 {name=l18 sig_type=std_logic lab=bn}
C {gnd.sym} -400 80 0 0 {name=l19 lab=GND}
C {bench_dcblock.sym} -200 0 0 0 {name=xblockin}
C {lab_pin.sym} -260 -40 0 0 {name=l20 sig_type=std_logic lab=bp}
C {lab_pin.sym} -260 40 0 0 {name=l21 sig_type=std_logic lab=bn}
C {lab_pin.sym} -140 -40 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 40 0 0 {name=l23 sig_type=std_logic lab=inn}
C {bench_load.sym} 200 200 0 0 {name=xload}
C {lab_pin.sym} 140 160 0 0 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 240 0 0 {name=l25 sig_type=std_logic lab=outn}
C {gnd.sym} 200 280 0 0 {name=l26 lab=GND}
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
* 5 ps step, about five times faster than 1 ps: IIP3 within 0.05 dB of 1 ps at tt and slow_hot,
* and within 0.13 dB for settling times from 5 to 200 ns.
* 30 ns to settle: with 1 ps, IIP3 from the window's two halves then agrees within 0.02 dB.
* Then a window of exactly 100 ns: every tone and product is on a bin.
tran 5p 130n 30n 5p
linearize v(src) v(outp) v(outn)
let last = length(time) - 2
let t = time[0,last]
let vs = v(src)[0,last]
let vout = v(outp)[0,last] - v(outn)[0,last]
define tone(vec, f) 2*sqrt(mean(vec*cos(2*pi*f*t))^2 + mean(vec*sin(2*pi*f*t))^2)

* power available from the 100 ohm source, one tone
let ain = tone(vs, 1e9)
let pin_dbm = 10*log10(ain^2/(8*100)/1e-3)

* third-order products on both sides
let low = pin_dbm + (db(tone(vout, 1e9)) - db(tone(vout, 0.99e9) + 1e-20))/2
let high = pin_dbm + (db(tone(vout, 1.01e9)) - db(tone(vout, 1.02e9) + 1e-20))/2
let iip3_dbm = min(low, high)
print iip3_dbm
.endc
"}
