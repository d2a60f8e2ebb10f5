* ----------------------------------------------------------------------------
* quad_r.spice  Resistor stand-in for the quad
* ----------------------------------------------------------------------------
* Path k is {rk}, gates open
.subckt quad RF G0 G1 G2 G3 OUT0 OUT1 OUT2 OUT3 VSS
R0 RF OUT0 {r0}
R1 RF OUT1 {r1}
R2 RF OUT2 {r2}
R3 RF OUT3 {r3}
.ends
