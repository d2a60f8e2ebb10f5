v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_ratio: capacitance of each top plate to the common bottom plate of the 1:8 caparray, by AC current at 1 MHz.} -500 -420 0 0 0.4 0.4 {}
T {Va drives A with 1 V AC while B, BOT and VSS sit at AC ground; Vbot carries the charge that reaches BOT. Then Vb drives B.} -500 -385 0 0 0.3 0.3 {}
T {c_a_ff and c_b_ff come from the imaginary part of i(vbot); ratio_dev_pct = 100 x (c_b / (drawn_ratio x c_a) - 1), ratio_err_pct its magnitude.} -500 -360 0 0 0.3 0.3 {}
T {c_ab_ff is the top-to-top coupling (current into Vb with A driven); ca_node_ff and cb_node_ff the whole load on each driven plate.} -500 -335 0 0 0.3 0.3 {}
T {Both top plates sit at vdd/2, as a loop-filter or baseband node does. signoff supplies vdd, models and the cell.} -500 -310 0 0 0.3 0.3 {}
T {ratio_vss_pct = 100 x ((cb_node - c_ab) / (drawn_ratio x (ca_node - c_ab)) - 1), the ratio of each plate's load to VSS with BOT tied to VSS.} -500 -285 0 0 0.3 0.3 {}
T {drawn_ratio is the drawn unit-count ratio, 8 units of B to 1 of A. The CONTROL block is the same in tb_cap_ratio_16.sch.} -500 -260 0 0 0.3 0.3 {}
C {caparray.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 0 100 0 1 {name=l3 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Va value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} -300 170 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -300 230 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 200 0 0 {name=Vb value="dc \{vdd/2\} ac 0"}
C {devices/lab_pin.sym} -100 170 0 1 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -100 230 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 200 0 0 {name=Vbot value=0}
C {devices/lab_pin.sym} 100 170 0 1 {name=l9 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 100 230 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 300 170 0 0 {name=RATIO only_toplevel=true value=".csparam drawn_ratio = 8"}
C {devices/code_shown.sym} -500 320 0 0 {name=CONTROL only_toplevel=true
value=".control
ac lin 1 1e6 1e6
let c_a_ff = imag(i(vbot)) / (2 * pi * 1e6) * 1e15
let c_ab_ff = imag(i(vb)) / (2 * pi * 1e6) * 1e15
let ca_node_ff = -imag(i(va)) / (2 * pi * 1e6) * 1e15
set ca = $&c_a_ff
set cab = $&c_ab_ff
set can = $&ca_node_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1e6 1e6
let c_b_ff = imag(i(vbot)) / (2 * pi * 1e6) * 1e15
let cb_node_ff = -imag(i(vb)) / (2 * pi * 1e6) * 1e15
let ratio_dev_pct = (c_b_ff / (drawn_ratio * $ca) - 1) * 100
let ratio_err_pct = abs(ratio_dev_pct)
let ratio_vss_pct = ((cb_node_ff - $cab) / (drawn_ratio * ($can - $cab)) - 1) * 100
let c_a_ff = $ca
let c_ab_ff = $cab
let ca_node_ff = $can
print ratio_dev_pct ratio_err_pct ratio_vss_pct
print c_a_ff c_b_ff c_ab_ff ca_node_ff cb_node_ff
.endc
"}
