* quad with ideal 25 % gate pulses, snapshots against a whole IF period
* ----------------------------------------------------------------------------
* snap_quad.sp  Phase-stepped snapshot runs and a whole-period record
* ----------------------------------------------------------------------------

* Corner, supply, R_B, C_B and the simulator's tolerance
* snap_check.sh writes corner.inc and options.inc and places the netlist under
* test as quad.spice.
.include corner.inc
.include options.inc
.include quad.spice
.param flo=2.441e9 fif=1e6 tper={1/flo} tq={tper/4} tedge=5p theta=0

xq rf g0 g1 g2 g3 bbip bbqp bbin bbqn 0 quad

* 10 mV tone at f_LO + 1 MHz behind 50 Ohm, started at phase theta
Vsrc src 0 dc 0 sin(0 10m {flo+fif} 0 0 {theta})
Rsrc src pin 50
Vpin pin rf 0

* Four 25 % phases, each 50 % point a quarter period after the last
Vg0 g0 0 pulse(0 {vdd} 0        {tedge} {tedge} {tq-tedge} {tper})
Vg1 g1 0 pulse(0 {vdd} {tq}     {tedge} {tedge} {tq-tedge} {tper})
Vg2 g2 0 pulse(0 {vdd} {2*tq}   {tedge} {tedge} {tq-tedge} {tper})
Vg3 g3 0 pulse(0 {vdd} {3*tq}   {tedge} {tedge} {tq-tedge} {tper})

* Baseband loads
Rb0 bbip 0 {rb}
Cb0 bbip 0 {cb}
Rb1 bbqp 0 {rb}
Cb1 bbqp 0 {cb}
Rb2 bbin 0 {rb}
Cb2 bbin 0 {cb}
Rb3 bbqn 0 {rb}
Cb3 bbqn 0 {cb}

* Three 44 ns runs at 0, 120 and 240 degrees, then 30 ns and one IF period at 0
.control
set num_threads=1
set filetype=binary
save v(rf) i(vpin) v(bbip) v(bbqp) v(bbin) v(bbqn) v(g0)
foreach step 0 120 240
  alterparam theta = $step
  reset
  tran 1p 44n 0 2p
  write snap_{$step}.raw v(rf) i(vpin) v(bbip) v(bbqp) v(bbin) v(bbqn) v(g0)
  let snap_{$step}_tend_ns = time[length(time) - 1] * 1e9
  print snap_{$step}_tend_ns
  destroy all
end
alterparam theta = 0
reset
tran 1p 1030n 0 2p
write record.raw v(rf) i(vpin) v(bbip) v(bbqp) v(bbin) v(bbqn) v(g0)
let record_tend_ns = time[length(time) - 1] * 1e9
print record_tend_ns
rusage time
.endc
.end
