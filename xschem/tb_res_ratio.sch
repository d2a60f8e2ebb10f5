v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_ratio: DC resistance of each resistor of the 1:4 resarray, between its head and the common tail C.} -500 -420 0 0 0.4 0.4 {}
T {Two copies of the cell share C at vdd/2. Ia feeds 100 uA into A of xa, Ib 400 uA into B of xb, so every segment carries 100 uA.} -500 -385 0 0 0.3 0.3 {}
T {The head not driven in each copy floats. r_a_ohm = (v(a1) - v(c)) / Ia, r_b_ohm = (v(b2) - v(c)) / Ib.} -500 -360 0 0 0.3 0.3 {}
T {ratio_dev_pct = 100 x (r_a / (4 x r_b) - 1), signed; ratio_err_pct is its magnitude. signoff supplies vdd, models and the cell.} -500 -335 0 0 0.3 0.3 {}
C {resarray.sym} 0 0 0 0 {name=xa}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 0 100 0 1 {name=l3 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l4 sig_type=std_logic lab=0}
C {resarray.sym} 400 0 0 0 {name=xb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 400 100 0 1 {name=l7 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Vc value=\{vdd/2\}}
C {devices/lab_pin.sym} -300 170 0 1 {name=l9 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -300 230 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/isource.sym} -100 200 0 0 {name=Ia value=100u}
C {devices/lab_pin.sym} -100 170 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 230 0 1 {name=l12 sig_type=std_logic lab=a1}
C {devices/isource.sym} 100 200 0 0 {name=Ib value=400u}
C {devices/lab_pin.sym} 100 170 0 1 {name=l13 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 230 0 1 {name=l14 sig_type=std_logic lab=b2}
C {devices/code_shown.sym} -500 320 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let r_a_ohm = (v(a1) - v(c)) / 100e-6
let r_b_ohm = (v(b2) - v(c)) / 400e-6
let ratio_dev_pct = (r_a_ohm / (4 * r_b_ohm) - 1) * 100
let ratio_err_pct = abs(ratio_dev_pct)
print ratio_dev_pct ratio_err_pct
print r_a_ohm r_b_ohm
.endc
"}
