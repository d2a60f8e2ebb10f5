* mirror length study
* ----------------------------------------------------------------------------
* mirror_length.sp  Output window of a 1:4 mirror against channel length
* ----------------------------------------------------------------------------
* mirror_char.sh writes length.inc beside this deck: corner, temperature, vdd, lu and wu.
.include length.inc

* Two input and eight output units of ng = 2, w = wu, l = lu
Iin vdd in 25u
Vdd vdd 0 {vdd}
XMIN in in 0 0 sg13_lv_nmos w={2 * wu} l={lu} ng=4 m=1
XMOUT out in 0 0 sg13_lv_nmos w={8 * wu} l={lu} ng=16 m=1
Eout hold 0 in 0 1
Vofs out hold 0

.control
set num_threads=1
op
let vin_mv = v(in) * 1000
print vin_mv
let iref = -i(vofs)
set vin = $&vin_mv
set iref = $&iref
alter iin dc = 25.25u
op
let gm_id = ln(1.01) / (v(in) * 1000 - $vin) * 1000
print gm_id
alter iin dc = 25u
alter eout gain = 0
alter vofs dc = 0.3
op
let dev_lo_pct = (-i(vofs) / $iref - 1) * 100
print dev_lo_pct
alter vofs dc = 0.5
op
let dev_mid_pct = (-i(vofs) / $iref - 1) * 100
print dev_mid_pct
alter vofs dc = 0.9
op
let dev_hi_pct = (-i(vofs) / $iref - 1) * 100
print dev_hi_pct
.endc
.end
