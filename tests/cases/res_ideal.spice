* ----------------------------------------------------------------------------
* res_ideal.spice  Ideal-resistor stand-in for the resarray
* ----------------------------------------------------------------------------
* Heads A and B to the common tail C, a leak from each head to VSS and from C to VSS
.subckt resarray A B C VSS
RA A C {ra}
RB B C {rb}
RAV A VSS {rav}
RBV B VSS {rbv}
RCV C VSS {rcv}
.ends
