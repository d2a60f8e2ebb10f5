* ideal waveforms in the layout of lti_quad.sp
* ----------------------------------------------------------------------------
* lti_waves.sp  Known tones in the traces that lti_check.py reads
* ----------------------------------------------------------------------------

* 20 mV at 2.5 GHz into 40 Ohm; outputs at 100 MHz, 90 degrees apart
Vsrc rf 0 dc 0 sin(0 20m 2.5e9 0 0 30)
Vpin rf load 0
Rload load 0 40
Vo0 out0 0 dc 0 sin(0 4m 100e6 0 0 0)
Vo1 out1 0 dc 0 sin(0 4m 100e6 0 0 90)
Vo2 out2 0 dc 0 sin(0 4m 100e6 0 0 180)
Vo3 out3 0 dc 0 sin(0 4m 100e6 0 0 270)

.control
set filetype=binary
tran 1p 11n 0 2p
write lti_quad.raw v(rf) i(vpin) v(out0) v(out1) v(out2) v(out3)
.endc
.end
