v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dp_offset: input offset of diffpair with equal ideal loads and an ideal tail source.} -500 -420 0 0 0.4 0.4 {}
T {RLA and RLB (2 kOhm) load DA and DB from vdd; Itail draws 200 uA from S; GB sits at vcm = 0.7 V.} -500 -385 0 0 0.3 0.3 {}
T {Efb sets GA to vcm + 1e4 x (v(da) - v(db)) + Vid, so with Vid at 0 the loop settles where both drains are equal.} -500 -360 0 0 0.3 0.3 {}
T {vos_mv = v(ga) - v(gb) at that point: the signed input offset, positive when GA must sit above GB.} -500 -335 0 0 0.3 0.3 {}
T {vos_sys_mv is its magnitude. Then the loop is opened (Efb gain 0) and Vid steps to vos +- 0.5 mV:} -500 -310 0 0 0.3 0.3 {}
T {gm_ms = d(I_A - I_B) / d(v(ga) - v(gb)), the gm of one side. signoff supplies vdd, models, seed and the cell.} -500 -285 0 0 0.3 0.3 {}
C {diffpair.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 100 40 0 1 {name=l2 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 0 100 0 1 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/res.sym} 300 -200 0 0 {name=RLA value=2k m=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l8 sig_type=std_logic lab=da}
C {devices/res.sym} 400 -200 0 0 {name=RLB value=2k m=1}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l10 sig_type=std_logic lab=db}
C {devices/isource.sym} 300 200 0 0 {name=Itail value=200u}
C {devices/lab_pin.sym} 300 170 0 1 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 300 230 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -500 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 230 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vcm value=0.7}
C {devices/lab_pin.sym} -400 170 0 1 {name=l15 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -400 230 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -200 200 0 0 {name=Efb value=1e4}
C {devices/lab_pin.sym} -200 170 0 1 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -200 230 0 1 {name=l18 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -240 180 0 0 {name=l19 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -240 220 0 0 {name=l20 sig_type=std_logic lab=db}
C {devices/vsource.sym} -100 200 0 0 {name=Vid value=0}
C {devices/lab_pin.sym} -100 170 0 1 {name=l21 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -100 230 0 1 {name=l22 sig_type=std_logic lab=fb}
C {devices/code_shown.sym} -500 320 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let vos = v(ga) - v(cm)
let vos_mv = vos * 1000
let vos_sys_mv = abs(vos_mv)
let ida_ua = (v(vdd) - v(da)) / 2000 * 1e6
let idb_ua = (v(vdd) - v(db)) / 2000 * 1e6
print vos_mv vos_sys_mv
print ida_ua idb_ua
let vplus = vos + 0.5e-3
let vminus = vos - 0.5e-3
set vplus = $&vplus
set vminus = $&vminus
set ida = $&ida_ua
alter efb gain = 0
alter vid dc = $vplus
op
let dip = (v(db) - v(da)) / 2000
set dip = $&dip
alter vid dc = $vminus
op
let dim = (v(db) - v(da)) / 2000
let gm_ms = ($dip - dim) / 1e-3 * 1000
let id_gm_mv = $ida * 1e-3 / gm_ms * 1000
print gm_ms id_gm_mv
.endc
"}
