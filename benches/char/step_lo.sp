* quad driven by gate-made LO pulses, for the step and window study
* ----------------------------------------------------------------------------
* step_lo.sp  Extracted quad, NOR2 phase gates and drivers from sine sources
* ----------------------------------------------------------------------------

* Corner, loads and run settings
* step_study.sh writes corner.inc (vdd, rb, cb) and run.inc (reltol, theta, asig,
* atone, tmax, tstop), and places the extracted cells beside this deck.
.include corner.inc
.include run.inc
.include quad.spice
.include nor2.spice
.include inv.spice
.include inv_drive.spice
.param flo=2.441e9 fif=1e6
.csparam tmax={tmax}
.csparam tstop={tstop}

Vdd vdd 0 {vdd}

* 50 % LO lines, Q lagging I by a quarter period
* Sines set no breakpoints, so only the step control places the gate edges. A
* NOR2 fed straight from sines gives no full pulse, so each line is squared up
* by an inv_drive fed from the opposite sine, strong enough for four NOR2 inputs.
Vi  si  0 sin({vdd/2} {vdd/2} {flo} 0 0 0)
Vib sib 0 sin({vdd/2} {vdd/2} {flo} 0 0 180)
Vq  sq  0 sin({vdd/2} {vdd/2} {flo} 0 0 -90)
Vqb sqb 0 sin({vdd/2} {vdd/2} {flo} 0 0 90)
xli  sib li  vdd 0 inv_drive
xlib si  lib vdd 0 inv_drive
xlq  sqb lq  vdd 0 inv_drive
xlqb sq  lqb vdd 0 inv_drive

* Phase gates, P0 to P3 high in turn for a quarter period each
* Each gate is two nor2 in parallel, and the middle driver stage four inv, to
* keep a fan-out near three from the phase gate to the quad. Input A always
* takes the line that starts the pulse, so the four pulses see one stack order.
xp0a lib lq  p0 vdd 0 nor2
xp0b lib lq  p0 vdd 0 nor2
xp1a lqb lib p1 vdd 0 nor2
xp1b lqb lib p1 vdd 0 nor2
xp2a li  lqb p2 vdd 0 nor2
xp2b li  lqb p2 vdd 0 nor2
xp3a lq  li  p3 vdd 0 nor2
xp3b lq  li  p3 vdd 0 nor2

* Driver chains
xa0a p0 d0 vdd 0 inv
xa0b p0 d0 vdd 0 inv
xa0c p0 d0 vdd 0 inv
xa0d p0 d0 vdd 0 inv
xa1a p1 d1 vdd 0 inv
xa1b p1 d1 vdd 0 inv
xa1c p1 d1 vdd 0 inv
xa1d p1 d1 vdd 0 inv
xa2a p2 d2 vdd 0 inv
xa2b p2 d2 vdd 0 inv
xa2c p2 d2 vdd 0 inv
xa2d p2 d2 vdd 0 inv
xa3a p3 d3 vdd 0 inv
xa3b p3 d3 vdd 0 inv
xa3c p3 d3 vdd 0 inv
xa3d p3 d3 vdd 0 inv
xb0 d0 g0 vdd 0 inv_drive
xb1 d1 g1 vdd 0 inv_drive
xb2 d2 g2 vdd 0 inv_drive
xb3 d3 g3 vdd 0 inv_drive

* Switches: P0 to BBIP, P1 to BBQP, P2 to BBIN, P3 to BBQN
xq rf g0 g1 g2 g3 bbip bbqp bbin bbqn 0 quad

* RF source behind 50 Ohm: a tone of amplitude asig at f_LO + 1 MHz started at
* phase theta, and the two out-of-band tones of amplitude atone at f_LO + 50 MHz
* and f_LO + 99 MHz, whose third-order product falls at 1 MHz
Vsrc src t1 dc 0 sin(0 {asig} {flo+fif} 0 0 {theta})
Vt1  t1  t2 dc 0 sin(0 {atone} {flo+50e6})
Vt2  t2  0  dc 0 sin(0 {atone} {flo+99e6})
Rsrc src pin 50
Vpin pin rf 0

* Baseband loads
Rb0 bbip 0 {rb}
Cb0 bbip 0 {cb}
Rb1 bbqp 0 {rb}
Cb1 bbqp 0 {cb}
Rb2 bbin 0 {rb}
Cb2 bbin 0 {cb}
Rb3 bbqn 0 {rb}
Cb3 bbqn 0 {cb}

.control
set num_threads=1
set filetype=binary
save v(rf) i(vpin) v(bbip) v(bbqp) v(bbin) v(bbqn) v(g0) v(g1)
tran $&tmax $&tstop 0 $&tmax
write step_lo.raw v(rf) i(vpin) v(bbip) v(bbqp) v(bbin) v(bbqn) v(g0) v(g1)
let tend_ns = time[length(time) - 1] * 1e9
print tend_ns
rusage time tranpoints
.endc
.end
