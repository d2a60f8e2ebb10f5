* quad capacitance at the RF node
* ----------------------------------------------------------------------------
* lti_crf.sp  Capacitance at the quad's RF node, one gate on and all off
* ----------------------------------------------------------------------------

* Corner and supply
* lti_check.sh writes corner.inc and places the netlist under test as quad.spice.
.include corner.inc
.include quad.spice

* Outputs and gates at AC ground, as the baseband capacitors and drivers hold them
xq rf g0 g1 g2 g3 out0 out1 out2 out3 0 quad
Vrf rf 0 dc 0 ac 1
Vg0 g0 0 {vdd}
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vout0 out0 0 0
Vout1 out1 0 0
Vout2 out2 0 0
Vout3 out3 0 0

* AC at the middle f_LO + 1 MHz, G0 on then every gate off
* i(vrf) is negated, because ngspice counts a source's current into its positive node.
.control
set num_threads=1
ac lin 1 2.442e9 2.442e9
let crf_on_ff = -imag(i(vrf)) / (2 * pi * real(frequency)) * 1e15
let gon_ms = -real(i(vrf)) * 1e3
print crf_on_ff
print gon_ms
alter vg0 dc = 0
ac lin 1 2.442e9 2.442e9
let crf_off_ff = -imag(i(vrf)) / (2 * pi * real(frequency)) * 1e15
print crf_off_ff
.endc
.end
