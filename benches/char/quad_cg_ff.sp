* quad gate capacitance of switch 0 at ff_cold: small-signal AC at 1 GHz into G0, G0 at 1.32 V (on) and 0 V (off)
* Run by benches/char/quad_char.sh in a folder that holds .spiceinit and quad.spice (extracted or schematic).
* RF, OUT0..OUT3, G1..G3 and VSS are held at 0 V.
* C = Im(Y) / (2 pi f); the source current i(vg0) flows into the source, so Y = -i(vg0) / 1 V.
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32
.include quad.spice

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
