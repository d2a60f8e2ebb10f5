* ----------------------------------------------------------------------------
* dp_square.spice  Square-law stand-in for the diffpair
* ----------------------------------------------------------------------------
* Side X draws kx (v(gx) - v(s) - vtx)^2 from its drain into S
.subckt diffpair DA DB GA GB S VSS
BA DA S I = {ka} * pow(max(v(GA, S) - {vta}, 0), 2)
BB DB S I = {kb} * pow(max(v(GB, S) - {vtb}, 0), 2)
.ends
