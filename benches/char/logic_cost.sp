* inv_drive simulation cost at tt
* ----------------------------------------------------------------------------
* logic_cost.sp  Transient simulation cost of the switch driver
* ----------------------------------------------------------------------------

* Corner and LO
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 flo=2.482e9 tstop=1u
.csparam vdd={vdd}
.csparam flo={flo}
.csparam tstop={tstop}

* logic_char.sh places the netlist under test beside this deck as inv_drive.spice.
.include inv_drive.spice

xdrv a y vdd 0 inv_drive
Vdd vdd 0 {vdd}

* Input, 0 to vdd at the LO frequency
* A sine sets no breakpoints, so the step limit alone sets the time points.
Va a 0 sin({vdd/2} {vdd/2} {flo})

* Gate of one 40 um quad switch at ff_cold
Cl y 0 82f

* 1 us transient, step limit tmax
* logic_char.sh gives tmax in seconds on the command line (ngspice -D tmax=2e-12).
.control
set num_threads=1
save v(a) v(y)
tran $tmax $&tstop 0 $tmax
rusage time trantime tranpoints traniter
let tstop_us = tstop * 1e6
let tmax_ps = $tmax * 1e12
let flo_ghz = flo * 1e-9
let vdd_v = vdd
let cl_ff = @cl[capacitance] * 1e15
let tend_us = time[length(time) - 1] * 1e6
let y_min_v = vecmin(v(y))
let y_max_v = vecmax(v(y))
print tstop_us tmax_ps flo_ghz vdd_v cl_ff tend_us y_min_v y_max_v
.endc
.end
