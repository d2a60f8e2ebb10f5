* quad with ideal 25 % gate pulses, for the LTI model check
* ----------------------------------------------------------------------------
* lti_quad.sp  Schematic quad with ideal LO pulses and loads
* ----------------------------------------------------------------------------

* Corner, supply, R_B and C_B
* lti_check.sh writes corner.inc and places the netlist under test as quad.spice.
.include corner.inc
.include quad.spice
.param flo=2.441e9 fif=1e6 tper={1/flo} tq={tper/4} tedge=5p

xq rf g0 g1 g2 g3 out0 out1 out2 out3 0 quad

* 10 mV tone at f_LO + 1 MHz behind 50 Ohm
Vsrc src 0 dc 0 sin(0 10m {flo+fif})
Rsrc src pin 50
Vpin pin rf 0

* Four 25 % phases, each 50 % point a quarter period after the last
Vg0 g0 0 pulse(0 {vdd} 0        {tedge} {tedge} {tq-tedge} {tper})
Vg1 g1 0 pulse(0 {vdd} {tq}     {tedge} {tedge} {tq-tedge} {tper})
Vg2 g2 0 pulse(0 {vdd} {2*tq}   {tedge} {tedge} {tq-tedge} {tper})
Vg3 g3 0 pulse(0 {vdd} {3*tq}   {tedge} {tedge} {tq-tedge} {tper})

* Baseband loads
Rb0 out0 0 {rb}
Cb0 out0 0 {cb}
Rb1 out1 0 {rb}
Cb1 out1 0 {cb}
Rb2 out2 0 {rb}
Cb2 out2 0 {cb}
Rb3 out3 0 {rb}
Cb3 out3 0 {cb}

* 30 ns of settling and one whole IF period
.control
set num_threads=1
set filetype=binary
tran 1p 1030n 0 2p
write lti_quad.raw v(rf) i(vpin) v(out0) v(out1) v(out2) v(out3)
let tend_us = time[length(time) - 1] * 1e6
print tend_us
rusage time tranpoints
.endc
.end
