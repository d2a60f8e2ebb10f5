* mirror_ratio bench, generated from xschem/tb_mirror_ratio.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* mirror_ratio.sp  Testbench deck of mirror_ratio
* ----------------------------------------------------------------------------
**.subckt tb_mirror_ratio
xdut in out 0 0 mirror
Iin vdd in 25u
Vdd vdd 0 {vdd}
Eout hold 0 in 0 1
Vofs out hold 0
**** begin user architecture code

.control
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


**** end user architecture code
**.ends

* subckt mirror left out; signoff supplies the cell netlist
.end
