* quad simulation cost at tt
* ----------------------------------------------------------------------------
* quad_cost.sp  Transient simulation cost of the quad
* ----------------------------------------------------------------------------

* Corner and LO timing
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vlo=1.2 flo=2.441e9 tper={1/flo} tq={tper/4} tedge=20p
* quad_char.sh places the netlist under test beside this deck as quad.spice.
.include quad.spice

xq rf g0 g1 g2 g3 out0 out1 out2 out3 0 quad

* 1 mV RF tone at 2.442 GHz
Vsrc src 0 dc 0 sin(0 1m 2.442e9)
Rsrc src rf 50

* Four 25 % LO phases at 2.441 GHz
Vg0 g0 0 pulse(0 {vlo} 0 {tedge} {tedge} {tq-2*tedge} {tper})
Vg1 g1 0 pulse(0 {vlo} {tq} {tedge} {tedge} {tq-2*tedge} {tper})
Vg2 g2 0 pulse(0 {vlo} {2*tq} {tedge} {tedge} {tq-2*tedge} {tper})
Vg3 g3 0 pulse(0 {vlo} {3*tq} {tedge} {tedge} {tq-2*tedge} {tper})

* Output loads
Rl0 out0 0 130
Cl0 out0 0 30p
Rl1 out1 0 130
Cl1 out1 0 30p
Rl2 out2 0 130
Cl2 out2 0 30p
Rl3 out3 0 130
Cl3 out3 0 30p

* 0.2 us transient, tmax 2 ps
* The timestep limit stays at 2 ps, because quad_char.sh reports the cost for that limit.
.control
set num_threads=1
save v(rf) v(out0) v(out1) v(out2) v(out3)
tran 2p 200n 0 2p
rusage time trantime tranpoints traniter
let tend_us = time[length(time) - 1] * 1e6
print tend_us
.endc
.end
