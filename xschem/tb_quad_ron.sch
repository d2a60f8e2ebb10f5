v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_ron: on-resistance of the four switches of quad.} -500 -420 0 0 0.4 0.4 {}
T {Instance xq<k> has gate G<k> at vdd and the other three gates at 0 V.} -500 -385 0 0 0.3 0.3 {}
T {RF is at 1 mV DC from Vrf; every OUT is at 0 V through its own source Vout<k><j>.} -500 -360 0 0 0.3 0.3 {}
T {R_k = v(rf) / i(Vout<k><k>): the current of OUT<k> of instance xq<k>.} -500 -335 0 0 0.3 0.3 {}
T {ron_ohm is the mean of R_0..R_3; ron_spread_pct is (max - min) / mean x 100.} -500 -310 0 0 0.3 0.3 {}
T {signoff supplies vdd, models, temperature and the quad subcircuit.} -500 -285 0 0 0.3 0.3 {}
C {quad.sym} 0 0 0 0 {name=xq0}
N -140 -60 -100 -60 {lab=rf}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=rf}
N -140 0 -100 0 {lab=gon}
C {devices/lab_pin.sym} -140 0 0 0 {name=l2 sig_type=std_logic lab=gon}
N -140 20 -100 20 {lab=0}
C {devices/lab_pin.sym} -140 20 0 0 {name=l3 sig_type=std_logic lab=0}
N -140 40 -100 40 {lab=0}
C {devices/lab_pin.sym} -140 40 0 0 {name=l4 sig_type=std_logic lab=0}
N -140 60 -100 60 {lab=0}
C {devices/lab_pin.sym} -140 60 0 0 {name=l5 sig_type=std_logic lab=0}
N 100 -60 140 -60 {lab=out00}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l6 sig_type=std_logic lab=out00}
N 100 -20 140 -20 {lab=out01}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l7 sig_type=std_logic lab=out01}
N 100 20 140 20 {lab=out02}
C {devices/lab_pin.sym} 140 20 0 1 {name=l8 sig_type=std_logic lab=out02}
N 100 60 140 60 {lab=out03}
C {devices/lab_pin.sym} 140 60 0 1 {name=l9 sig_type=std_logic lab=out03}
N 0 120 0 160 {lab=0}
C {devices/lab_pin.sym} 0 160 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -150 350 0 0 {name=Vout00 value=0}
N -150 280 -150 320 {lab=out00}
C {devices/lab_pin.sym} -150 280 0 1 {name=l11 sig_type=std_logic lab=out00}
N -150 380 -150 420 {lab=0}
C {devices/lab_pin.sym} -150 420 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -50 350 0 0 {name=Vout01 value=0}
N -50 280 -50 320 {lab=out01}
C {devices/lab_pin.sym} -50 280 0 1 {name=l13 sig_type=std_logic lab=out01}
N -50 380 -50 420 {lab=0}
C {devices/lab_pin.sym} -50 420 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} 50 350 0 0 {name=Vout02 value=0}
N 50 280 50 320 {lab=out02}
C {devices/lab_pin.sym} 50 280 0 1 {name=l15 sig_type=std_logic lab=out02}
N 50 380 50 420 {lab=0}
C {devices/lab_pin.sym} 50 420 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} 150 350 0 0 {name=Vout03 value=0}
N 150 280 150 320 {lab=out03}
C {devices/lab_pin.sym} 150 280 0 1 {name=l17 sig_type=std_logic lab=out03}
N 150 380 150 420 {lab=0}
C {devices/lab_pin.sym} 150 420 0 1 {name=l18 sig_type=std_logic lab=0}
C {quad.sym} 450 0 0 0 {name=xq1}
N 310 -60 350 -60 {lab=rf}
C {devices/lab_pin.sym} 310 -60 0 0 {name=l19 sig_type=std_logic lab=rf}
N 310 0 350 0 {lab=0}
C {devices/lab_pin.sym} 310 0 0 0 {name=l20 sig_type=std_logic lab=0}
N 310 20 350 20 {lab=gon}
C {devices/lab_pin.sym} 310 20 0 0 {name=l21 sig_type=std_logic lab=gon}
N 310 40 350 40 {lab=0}
C {devices/lab_pin.sym} 310 40 0 0 {name=l22 sig_type=std_logic lab=0}
N 310 60 350 60 {lab=0}
C {devices/lab_pin.sym} 310 60 0 0 {name=l23 sig_type=std_logic lab=0}
N 550 -60 590 -60 {lab=out10}
C {devices/lab_pin.sym} 590 -60 0 1 {name=l24 sig_type=std_logic lab=out10}
N 550 -20 590 -20 {lab=out11}
C {devices/lab_pin.sym} 590 -20 0 1 {name=l25 sig_type=std_logic lab=out11}
N 550 20 590 20 {lab=out12}
C {devices/lab_pin.sym} 590 20 0 1 {name=l26 sig_type=std_logic lab=out12}
N 550 60 590 60 {lab=out13}
C {devices/lab_pin.sym} 590 60 0 1 {name=l27 sig_type=std_logic lab=out13}
N 450 120 450 160 {lab=0}
C {devices/lab_pin.sym} 450 160 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 350 0 0 {name=Vout10 value=0}
N 300 280 300 320 {lab=out10}
C {devices/lab_pin.sym} 300 280 0 1 {name=l29 sig_type=std_logic lab=out10}
N 300 380 300 420 {lab=0}
C {devices/lab_pin.sym} 300 420 0 1 {name=l30 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 350 0 0 {name=Vout11 value=0}
N 400 280 400 320 {lab=out11}
C {devices/lab_pin.sym} 400 280 0 1 {name=l31 sig_type=std_logic lab=out11}
N 400 380 400 420 {lab=0}
C {devices/lab_pin.sym} 400 420 0 1 {name=l32 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 350 0 0 {name=Vout12 value=0}
N 500 280 500 320 {lab=out12}
C {devices/lab_pin.sym} 500 280 0 1 {name=l33 sig_type=std_logic lab=out12}
N 500 380 500 420 {lab=0}
C {devices/lab_pin.sym} 500 420 0 1 {name=l34 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 350 0 0 {name=Vout13 value=0}
N 600 280 600 320 {lab=out13}
C {devices/lab_pin.sym} 600 280 0 1 {name=l35 sig_type=std_logic lab=out13}
N 600 380 600 420 {lab=0}
C {devices/lab_pin.sym} 600 420 0 1 {name=l36 sig_type=std_logic lab=0}
C {quad.sym} 900 0 0 0 {name=xq2}
N 760 -60 800 -60 {lab=rf}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l37 sig_type=std_logic lab=rf}
N 760 0 800 0 {lab=0}
C {devices/lab_pin.sym} 760 0 0 0 {name=l38 sig_type=std_logic lab=0}
N 760 20 800 20 {lab=0}
C {devices/lab_pin.sym} 760 20 0 0 {name=l39 sig_type=std_logic lab=0}
N 760 40 800 40 {lab=gon}
C {devices/lab_pin.sym} 760 40 0 0 {name=l40 sig_type=std_logic lab=gon}
N 760 60 800 60 {lab=0}
C {devices/lab_pin.sym} 760 60 0 0 {name=l41 sig_type=std_logic lab=0}
N 1000 -60 1040 -60 {lab=out20}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l42 sig_type=std_logic lab=out20}
N 1000 -20 1040 -20 {lab=out21}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=l43 sig_type=std_logic lab=out21}
N 1000 20 1040 20 {lab=out22}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l44 sig_type=std_logic lab=out22}
N 1000 60 1040 60 {lab=out23}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l45 sig_type=std_logic lab=out23}
N 900 120 900 160 {lab=0}
C {devices/lab_pin.sym} 900 160 0 1 {name=l46 sig_type=std_logic lab=0}
C {devices/vsource.sym} 750 350 0 0 {name=Vout20 value=0}
N 750 280 750 320 {lab=out20}
C {devices/lab_pin.sym} 750 280 0 1 {name=l47 sig_type=std_logic lab=out20}
N 750 380 750 420 {lab=0}
C {devices/lab_pin.sym} 750 420 0 1 {name=l48 sig_type=std_logic lab=0}
C {devices/vsource.sym} 850 350 0 0 {name=Vout21 value=0}
N 850 280 850 320 {lab=out21}
C {devices/lab_pin.sym} 850 280 0 1 {name=l49 sig_type=std_logic lab=out21}
N 850 380 850 420 {lab=0}
C {devices/lab_pin.sym} 850 420 0 1 {name=l50 sig_type=std_logic lab=0}
C {devices/vsource.sym} 950 350 0 0 {name=Vout22 value=0}
N 950 280 950 320 {lab=out22}
C {devices/lab_pin.sym} 950 280 0 1 {name=l51 sig_type=std_logic lab=out22}
N 950 380 950 420 {lab=0}
C {devices/lab_pin.sym} 950 420 0 1 {name=l52 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1050 350 0 0 {name=Vout23 value=0}
N 1050 280 1050 320 {lab=out23}
C {devices/lab_pin.sym} 1050 280 0 1 {name=l53 sig_type=std_logic lab=out23}
N 1050 380 1050 420 {lab=0}
C {devices/lab_pin.sym} 1050 420 0 1 {name=l54 sig_type=std_logic lab=0}
C {quad.sym} 1350 0 0 0 {name=xq3}
N 1210 -60 1250 -60 {lab=rf}
C {devices/lab_pin.sym} 1210 -60 0 0 {name=l55 sig_type=std_logic lab=rf}
N 1210 0 1250 0 {lab=0}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l56 sig_type=std_logic lab=0}
N 1210 20 1250 20 {lab=0}
C {devices/lab_pin.sym} 1210 20 0 0 {name=l57 sig_type=std_logic lab=0}
N 1210 40 1250 40 {lab=0}
C {devices/lab_pin.sym} 1210 40 0 0 {name=l58 sig_type=std_logic lab=0}
N 1210 60 1250 60 {lab=gon}
C {devices/lab_pin.sym} 1210 60 0 0 {name=l59 sig_type=std_logic lab=gon}
N 1450 -60 1490 -60 {lab=out30}
C {devices/lab_pin.sym} 1490 -60 0 1 {name=l60 sig_type=std_logic lab=out30}
N 1450 -20 1490 -20 {lab=out31}
C {devices/lab_pin.sym} 1490 -20 0 1 {name=l61 sig_type=std_logic lab=out31}
N 1450 20 1490 20 {lab=out32}
C {devices/lab_pin.sym} 1490 20 0 1 {name=l62 sig_type=std_logic lab=out32}
N 1450 60 1490 60 {lab=out33}
C {devices/lab_pin.sym} 1490 60 0 1 {name=l63 sig_type=std_logic lab=out33}
N 1350 120 1350 160 {lab=0}
C {devices/lab_pin.sym} 1350 160 0 1 {name=l64 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 350 0 0 {name=Vout30 value=0}
N 1200 280 1200 320 {lab=out30}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l65 sig_type=std_logic lab=out30}
N 1200 380 1200 420 {lab=0}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l66 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1300 350 0 0 {name=Vout31 value=0}
N 1300 280 1300 320 {lab=out31}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l67 sig_type=std_logic lab=out31}
N 1300 380 1300 420 {lab=0}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l68 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1400 350 0 0 {name=Vout32 value=0}
N 1400 280 1400 320 {lab=out32}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l69 sig_type=std_logic lab=out32}
N 1400 380 1400 420 {lab=0}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l70 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1500 350 0 0 {name=Vout33 value=0}
N 1500 280 1500 320 {lab=out33}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l71 sig_type=std_logic lab=out33}
N 1500 380 1500 420 {lab=0}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l72 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 350 0 0 {name=Vrf value=1m}
N -500 280 -500 320 {lab=rf}
C {devices/lab_pin.sym} -500 280 0 1 {name=l73 sig_type=std_logic lab=rf}
N -500 380 -500 420 {lab=0}
C {devices/lab_pin.sym} -500 420 0 1 {name=l74 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 350 0 0 {name=Vg value=\{vdd\}}
N -400 280 -400 320 {lab=gon}
C {devices/lab_pin.sym} -400 280 0 1 {name=l75 sig_type=std_logic lab=gon}
N -400 380 -400 420 {lab=0}
C {devices/lab_pin.sym} -400 420 0 1 {name=l76 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -500 620 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let ron0_ohm = v(rf) / i(vout00)
let ron1_ohm = v(rf) / i(vout11)
let ron2_ohm = v(rf) / i(vout22)
let ron3_ohm = v(rf) / i(vout33)
let ron_ohm = (ron0_ohm + ron1_ohm + ron2_ohm + ron3_ohm) / 4
let rmax01 = (ron0_ohm + ron1_ohm + abs(ron0_ohm - ron1_ohm)) / 2
let rmax23 = (ron2_ohm + ron3_ohm + abs(ron2_ohm - ron3_ohm)) / 2
let rmax = (rmax01 + rmax23 + abs(rmax01 - rmax23)) / 2
let rmin01 = (ron0_ohm + ron1_ohm - abs(ron0_ohm - ron1_ohm)) / 2
let rmin23 = (ron2_ohm + ron3_ohm - abs(ron2_ohm - ron3_ohm)) / 2
let rmin = (rmin01 + rmin23 - abs(rmin01 - rmin23)) / 2
let ron_spread_pct = (rmax - rmin) / ron_ohm * 100
print ron0_ohm ron1_ohm ron2_ohm ron3_ohm
print ron_ohm ron_spread_pct
.endc"}
