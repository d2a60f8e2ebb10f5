* ----------------------------------------------------------------------------
* mirror_square.spice  Square-law stand-in for the mirror
* ----------------------------------------------------------------------------
* Input and output draw k (v(IN) - v(S) - vt)^2 (1 + lam v(D, S)) from their drains into S
.subckt mirror IN OUT S VSS
BIN IN S I = {kin} * pow(max(v(IN, S) - {vt}, 0), 2) * (1 + {lam} * v(IN, S))
BOUT OUT S I = {kout} * pow(max(v(IN, S) - {vt}, 0), 2) * (1 + {lam} * v(OUT, S))
.ends
