* quad_ron bench, generated from xschem/tb_quad_ron.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* quad_ron.sp  Testbench deck of quad_ron
* ----------------------------------------------------------------------------
**.subckt tb_quad_ron
xq0 rf gon 0 0 0 out00 out01 out02 out03 0 quad
Vout00 out00 0 0
Vout01 out01 0 0
Vout02 out02 0 0
Vout03 out03 0 0
xq1 rf 0 gon 0 0 out10 out11 out12 out13 0 quad
Vout10 out10 0 0
Vout11 out11 0 0
Vout12 out12 0 0
Vout13 out13 0 0
xq2 rf 0 0 gon 0 out20 out21 out22 out23 0 quad
Vout20 out20 0 0
Vout21 out21 0 0
Vout22 out22 0 0
Vout23 out23 0 0
xq3 rf 0 0 0 gon out30 out31 out32 out33 0 quad
Vout30 out30 0 0
Vout31 out31 0 0
Vout32 out32 0 0
Vout33 out33 0 0
Vrf rf 0 1m
Vg gon 0 {vdd}
**** begin user architecture code

.control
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
.endc

**** end user architecture code
**.ends

* subckt quad left out; signoff supplies the cell netlist
.end
