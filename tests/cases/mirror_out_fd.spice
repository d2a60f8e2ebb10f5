* mirror output gm/Id by finite difference
* ----------------------------------------------------------------------------
* mirror_out_fd.spice  Output device gm/Id from a gate step, drain held
* ----------------------------------------------------------------------------
* The test puts the kit's corner, .temp and .param vin (V) after the title line.
* Tight tolerances: at the defaults the sweep's points scatter by about 3e-5 of the
* current, which moves a 1 mV difference by 0.15 %.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

XMOUT d g 0 0 sg13_lv_nmos w=32u l=2u ng=16 m=1
Vg g 0 {vin}
Vd d 0 {vin}

.control
set num_threads=1
op
let v_lo = v(g) - 1m
let v_hi = v(g) + 1.5m
set v_lo = $&v_lo
set v_hi = $&v_hi

* Central difference of 1 mV each way, drain left at vin. The stop lies half a step
* past the third point, so rounding of the sweep cannot drop that point.
dc vg $v_lo $v_hi 1m
let id = -i(vd)
let gm_id_fd = (id[2] - id[0]) / (v(g)[2] - v(g)[0]) / id[1]
let id_ua = id[1] * 1e6
print gm_id_fd
print id_ua
.endc
.end
