* inv ring oscillator at tt
* ----------------------------------------------------------------------------
* logic_ring.sp  Five-stage ring of fan-out-of-4 inverters
* ----------------------------------------------------------------------------

* Corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* logic_char.sh places the extracted inverter beside this deck as inv.spice.
.include inv.spice

* One ring stage: the next stage and three side loads, each side load with four of its own
.subckt fo4 in out vdd
xring in out vdd 0 inv
xs0 in s0 vdd 0 inv
xs1 in s1 vdd 0 inv
xs2 in s2 vdd 0 inv
xl00 s0 l00 vdd 0 inv
xl01 s0 l01 vdd 0 inv
xl02 s0 l02 vdd 0 inv
xl03 s0 l03 vdd 0 inv
xl10 s1 l10 vdd 0 inv
xl11 s1 l11 vdd 0 inv
xl12 s1 l12 vdd 0 inv
xl13 s1 l13 vdd 0 inv
xl20 s2 l20 vdd 0 inv
xl21 s2 l21 vdd 0 inv
xl22 s2 l22 vdd 0 inv
xl23 s2 l23 vdd 0 inv
.ends

Vdd vdd 0 {vdd}
x0 r0 r1 vdd fo4
x1 r1 r2 vdd fo4
x2 r2 r3 vdd fo4
x3 r3 r4 vdd fo4
x4 r4 r0 vdd fo4
.ic v(r0)=0

* Stage delay: a tenth of the period, once the ring has settled
.control
set num_threads=1
tran 0.5p 4n
meas tran period trig v(r0) val=0.6 rise=3 targ v(r0) val=0.6 rise=4
let ring_fo4_ps = period / 10 * 1e12
print ring_fo4_ps
.endc
.end
