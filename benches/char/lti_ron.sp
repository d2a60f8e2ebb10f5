* quad on-resistance of each switch
* ----------------------------------------------------------------------------
* lti_ron.sp  DC on-resistance of the four quad switches
* ----------------------------------------------------------------------------

* Corner and supply
* lti_check.sh writes corner.inc and places the netlist under test as quad.spice.
.include corner.inc
.include quad.spice

* 1 mV from RF to every output, one gate on at a time
.param on0=1 on1=0 on2=0 on3=0
xq rf g0 g1 g2 g3 out0 out1 out2 out3 0 quad
Vrf rf 0 1m
Vg0 g0 0 {on0*vdd}
Vg1 g1 0 {on1*vdd}
Vg2 g2 0 {on2*vdd}
Vg3 g3 0 {on3*vdd}
Vout0 out0 0 0
Vout1 out1 0 0
Vout2 out2 0 0
Vout3 out3 0 0

.control
set num_threads=1
op
let ron0_ohm = v(rf) / i(vout0)
print ron0_ohm
alterparam on0=0
alterparam on1=1
reset
op
let ron1_ohm = v(rf) / i(vout1)
print ron1_ohm
alterparam on1=0
alterparam on2=1
reset
op
let ron2_ohm = v(rf) / i(vout2)
print ron2_ohm
alterparam on2=0
alterparam on3=1
reset
op
let ron3_ohm = v(rf) / i(vout3)
print ron3_ohm
.endc
.end
