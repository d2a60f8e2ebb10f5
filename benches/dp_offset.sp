* dp_offset bench, generated from xschem/tb_dp_offset.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* dp_offset.sp  Testbench deck of dp_offset
* ----------------------------------------------------------------------------
**.subckt tb_dp_offset
xdut da db ga cm s 0 diffpair
RLA vdd da 2k m=1
RLB vdd db 2k m=1
Itail s 0 200u
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Efb fb cm da db 1e4
Vid ga fb 0
**** begin user architecture code

.control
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


**** end user architecture code
**.ends

* subckt diffpair left out; signoff supplies the cell netlist
.end
