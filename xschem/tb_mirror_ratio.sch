v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_ratio: output-to-input current ratio of the 1:4 mirror, output drain at the input's voltage.} -500 -420 0 0 0.4 0.4 {}
T {Iin feeds 25 uA into IN from vdd. Eout holds OUT at v(in) through Vofs, whose current is -I_OUT.} -500 -385 0 0 0.3 0.3 {}
T {ratio_dev_pct = 100 x (I_OUT / (4 x I_IN) - 1), signed; ratio_err_pct is its magnitude. S and VSS sit at 0.} -500 -360 0 0 0.3 0.3 {}
T {Then Eout is opened and Vofs sets OUT to 0.3 V and to 0.9 V, the output window of the charge pump:} -500 -335 0 0 0.3 0.3 {}
T {ratio_lo_pct and ratio_hi_pct are the signed deviations there. signoff supplies vdd, models, seed and the cell.} -500 -310 0 0 0.3 0.3 {}
C {mirror.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 100 0 1 {name=l3 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l4 sig_type=std_logic lab=0}
C {devices/isource.sym} -300 -200 0 0 {name=Iin value=25u}
C {devices/lab_pin.sym} -300 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -170 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/vsource.sym} -500 200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -500 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 230 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 300 200 0 0 {name=Eout value=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 300 230 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 260 180 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 220 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Vofs value=0}
C {devices/lab_pin.sym} 400 170 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 230 0 1 {name=l14 sig_type=std_logic lab=hold}
C {devices/code_shown.sym} -500 320 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let iin_ua = @iin[dc] * 1e6
let iout_ua = -i(vofs) * 1e6
let vin_mv = v(in) * 1000
let ratio_dev_pct = (iout_ua / (4 * iin_ua) - 1) * 100
let ratio_err_pct = abs(ratio_dev_pct)
print ratio_dev_pct ratio_err_pct
print iout_ua vin_mv
set iin = $&iin_ua
alter eout gain = 0
alter vofs dc = 0.3
op
let ratio_lo_pct = (-i(vofs) * 1e6 / (4 * $iin) - 1) * 100
set lo = $&ratio_lo_pct
alter vofs dc = 0.9
op
let ratio_hi_pct = (-i(vofs) * 1e6 / (4 * $iin) - 1) * 100
let ratio_lo_pct = $lo
print ratio_lo_pct ratio_hi_pct
.endc
"}
