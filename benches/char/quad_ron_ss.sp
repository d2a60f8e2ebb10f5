* quad on-resistance of switch 0 at ss_hot: DC, G0 at 1.08 V, 1 mV from RF to OUT0
* Run by benches/char/quad_char.sh in a folder that holds .spiceinit and quad.spice (extracted or schematic).
* Same method as benches/quad_ron.sp, one switch.
.lib cornerMOSlv.lib mos_ss
.temp 85
.param vdd=1.08
.include quad.spice

xq rf g0 0 0 0 out0 out1 out2 out3 0 quad
Vrf rf 0 1m
Vg0 g0 0 {vdd}
Vout0 out0 0 0
Vout1 out1 0 0
Vout2 out2 0 0
Vout3 out3 0 0

.control
set num_threads=1
op
let ron_ohm = v(rf) / i(vout0)
print ron_ohm
.endc
.end
