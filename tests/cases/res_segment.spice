* one rppd segment
* ----------------------------------------------------------------------------
* res_segment.spice  One kit rppd segment of the resarray at 100 uA
* ----------------------------------------------------------------------------
X0 a 0 0 rppd w=2e-6 l=4.3e-6 b=0
Ia 0 a 100u
.control
op
let r_seg_ohm = v(a) / 100e-6
print r_seg_ohm
.endc
.end
