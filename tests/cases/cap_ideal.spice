* ----------------------------------------------------------------------------
* cap_ideal.spice  Ideal-capacitor stand-in for the caparray
* ----------------------------------------------------------------------------
* Plates A and B to the bottom plate, top-to-top coupling, and each plate's load to VSS
.subckt caparray A B BOT VSS
CA A BOT {ca}
CB B BOT {cb}
CAB A B {cab}
CAV A VSS {cav}
CBV B VSS {cbv}
CBOT BOT VSS {cbot}
.ends
