v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset of lomprim_diffpair: gate A swept against gate B until both drains carry the same current} -600 -460 0 0 0.3 0.3 {}
C {vsource.sym} -400 -300 0 0 {name=Vda value=\{vdd\}}
C {lab_pin.sym} -400 -330 0 0 {name=l1 sig_type=std_logic lab=da}
C {gnd.sym} -400 -270 0 0 {name=l2 lab=GND}
C {vsource.sym} -300 -300 0 0 {name=Vdb value=\{vdd\}}
C {lab_pin.sym} -300 -330 0 0 {name=l3 sig_type=std_logic lab=db}
C {gnd.sym} -300 -270 0 0 {name=l4 lab=GND}
C {vsource.sym} -200 -300 0 0 {name=Vcm value=0.9}
C {lab_pin.sym} -200 -330 0 0 {name=l5 sig_type=std_logic lab=gb}
C {gnd.sym} -200 -270 0 0 {name=l6 lab=GND}
C {vsource.sym} -100 -300 0 0 {name=Vdiff value=0}
C {lab_pin.sym} -100 -330 0 0 {name=l7 sig_type=std_logic lab=ga}
C {lab_pin.sym} -100 -270 0 0 {name=l8 sig_type=std_logic lab=gb}
C {isource.sym} 0 -300 0 0 {name=Itail value="\{2*ibias\}"}
C {lab_pin.sym} 0 -330 0 0 {name=l9 sig_type=std_logic lab=s}
C {gnd.sym} 0 -270 0 0 {name=l10 lab=GND}
C {lomprim_diffpair.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -30 0 1 {name=l11 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 30 0 1 {name=l12 sig_type=std_logic lab=db}
C {lab_pin.sym} -80 -30 0 0 {name=l13 sig_type=std_logic lab=ga}
C {lab_pin.sym} -80 30 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} -20 70 0 0 {name=l15 sig_type=std_logic lab=s}
C {gnd.sym} 20 70 0 0 {name=l16 lab=GND}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false
value="
.control
dc Vdiff -0.04 0.04 0.0005
let delta = i(vdb) - i(vda)
let slope = deriv(delta)
let id_a = -i(vda)
meas dc offset_v when delta=0
meas dc gm_s find slope when delta=0
meas dc id_s find id_a when delta=0
let offset_mv = offset_v * 1000
let gm_ms = gm_s * 1000
let id_ua = id_s * 1e6
let gm_over_id = gm_s / id_s
print offset_mv gm_ms id_ua gm_over_id
.endc
"}
