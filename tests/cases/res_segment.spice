* one rppd segment
* ----------------------------------------------------------------------------
* res_segment.spice  One kit rppd segment of the resarray at 100 uA
* ----------------------------------------------------------------------------
* A .param placed ahead of this one loses to it, so an extracted segment is
* set with alterparam postsim=1 and a reset before the op.
.param postsim=0
X0 a 0 0 rppd w=2e-6 l=4.3e-6 b=0 postsim={postsim}
Ia 0 a 100u
.control
op
let r_seg_ohm = v(a) / 100e-6
print r_seg_ohm
.endc
.end
