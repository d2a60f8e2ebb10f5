* quad on-resistance of switch 0 at ss_hot
* ----------------------------------------------------------------------------
* quad_ron_ss.sp  On-resistance of switch 0 at ss_hot
* ----------------------------------------------------------------------------

* Corner and supply
.lib cornerMOSlv.lib mos_ss
.temp 85
.param vdd=1.08
* quad_char.sh places the netlist under test beside this deck as quad.spice.
.include quad.spice

* 1 mV from RF to OUT0, G0 on
xq rf g0 0 0 0 out0 out1 out2 out3 0 quad
Vrf rf 0 1m
Vg0 g0 0 {vdd}
Vout0 out0 0 0
Vout1 out1 0 0
Vout2 out2 0 0
Vout3 out3 0 0

* DC operating point
.control
set num_threads=1
op
let ron_ohm = v(rf) / i(vout0)
print ron_ohm
.endc
.end
