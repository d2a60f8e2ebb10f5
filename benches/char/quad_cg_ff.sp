* quad gate capacitance of switch 0 at ff_cold
* ----------------------------------------------------------------------------
* quad_cg_ff.sp  Gate capacitance of switch 0 at ff_cold
* ----------------------------------------------------------------------------

* Corner and supply
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32
* quad_char.sh places the netlist under test beside this deck as quad.spice.
.include quad.spice

* Quad, G0 driven, other nodes at 0 V
xq rf g0 g1 g2 g3 out0 out1 out2 out3 0 quad
Vg0 g0 0 dc {vdd} ac 1
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vrf rf 0 0
Vout0 out0 0 0
Vout1 out1 0 0
Vout2 out2 0 0
Vout3 out3 0 0

* AC at 1 GHz, G0 on then off
* i(vg0) is negated, because ngspice counts a source's current into its positive node.
.control
set num_threads=1
ac lin 1 1e9 1e9
let cg_on_ff = -imag(i(vg0)) / (2 * pi * real(frequency)) * 1e15
print cg_on_ff
alter vg0 dc = 0
ac lin 1 1e9 1e9
let cg_off_ff = -imag(i(vg0)) / (2 * pi * real(frequency)) * 1e15
print cg_off_ff
.endc
.end
