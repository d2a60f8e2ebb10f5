* res_ratio bench, generated from xschem/tb_res_ratio.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* res_ratio.sp  Testbench deck of res_ratio
* ----------------------------------------------------------------------------
**.subckt tb_res_ratio
xa a1 b1 c 0 resarray
xb a2 b2 c 0 resarray
Vc c 0 {vdd/2}
Ia 0 a1 100u
Ib 0 b2 400u
**** begin user architecture code

.control
op
let r_a_ohm = (v(a1) - v(c)) / 100e-6
let r_b_ohm = (v(b2) - v(c)) / 400e-6
let ratio_dev_pct = (r_a_ohm / (4 * r_b_ohm) - 1) * 100
let ratio_err_pct = abs(ratio_dev_pct)
print ratio_dev_pct ratio_err_pct
print r_a_ohm r_b_ohm
.endc


**** end user architecture code
**.ends

* subckt resarray left out; signoff supplies the cell netlist
.end
