* inv load charge at tt
* ----------------------------------------------------------------------------
* logic_energy.sp  Charge that the four inverter loads draw per edge
* ----------------------------------------------------------------------------

* Corner and ramp
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 tedge=60p

* logic_char.sh places the extracted inverter beside this deck as inv.spice.
.include inv.spice

Vdd vdd 0 {vdd}

* The logic_char bench's output node, driven by an ideal ramp in place of the DUT
Vn2 n2 0 pwl(0 0 200p 0 {200p+tedge} {vdd} 1.2n {vdd} {1.2n+tedge} 0 2.2n 0)

* Four loads, each with four of its own, as in the bench
xl0 n2 n3_0 vdd 0 inv
xl1 n2 n3_1 vdd 0 inv
xl2 n2 n3_2 vdd 0 inv
xl3 n2 n3_3 vdd 0 inv
xm00 n3_0 n4_00 vdd 0 inv
xm01 n3_0 n4_01 vdd 0 inv
xm02 n3_0 n4_02 vdd 0 inv
xm03 n3_0 n4_03 vdd 0 inv
xm10 n3_1 n4_10 vdd 0 inv
xm11 n3_1 n4_11 vdd 0 inv
xm12 n3_1 n4_12 vdd 0 inv
xm13 n3_1 n4_13 vdd 0 inv
xm20 n3_2 n4_20 vdd 0 inv
xm21 n3_2 n4_21 vdd 0 inv
xm22 n3_2 n4_22 vdd 0 inv
xm23 n3_2 n4_23 vdd 0 inv
xm30 n3_3 n4_30 vdd 0 inv
xm31 n3_3 n4_31 vdd 0 inv
xm32 n3_3 n4_32 vdd 0 inv
xm33 n3_3 n4_33 vdd 0 inv

* Charge into n2 on its rising and its falling edge
.control
set num_threads=1
tran 0.5p 2.2n
meas tran q_rise integ i(vn2) from=0.1n to=1.1n
meas tran q_fall integ i(vn2) from=1.1n to=2.1n
let q_rise_fc = -q_rise * 1e15
let q_fall_fc = q_fall * 1e15
let e_load_fj = q_rise_fc * @vdd[dc]
print q_rise_fc q_fall_fc e_load_fj
.endc
.end
