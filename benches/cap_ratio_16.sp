* cap_ratio_16 bench, generated from xschem/tb_cap_ratio_16.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* cap_ratio_16.sp  Testbench deck of cap_ratio_16
* ----------------------------------------------------------------------------
**.subckt tb_cap_ratio_16
xdut a b bot 0 caparray_16
Va a 0 dc {vdd/2} ac 1
Vb b 0 dc {vdd/2} ac 0
Vbot bot 0 0
**** begin user architecture code

.csparam drawn_ratio = 6


.control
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


**** end user architecture code
**.ends

* subckt caparray_16 left out; signoff supplies the cell netlist
.end
