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

* gm/Id of the output device at the first op. The kit's sg13_lv_nmos is a subcircuit
* around the PSP instance Nsg13_lv_nmos, so its values are read through that name.
let gm_id_out = @n.xmout.nsg13_lv_nmos[gm] / @n.xmout.nsg13_lv_nmos[ids]
print gm_id_out

* The gate step of the diode-connected input measures (gm + gds)/Id, not gm/Id.
alter iin dc = 25.25u
op
let gmgds_id_in = ln(1.01) / (v(in) * 1000 - $vin) * 1000
print gmgds_id_in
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
