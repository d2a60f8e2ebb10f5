* ----------------------------------------------------------------------------
* inv_switch.spice  Switch stand-in for the inverter
* ----------------------------------------------------------------------------
* Y goes to VDD through rp while A is below vdd/2 and to VSS through rn above it
.subckt inv A Y VDD VSS
SP Y VDD VDD A swp
SN Y VSS A VSS swn
CIN A VSS {cin}
COUT Y VSS {cout}
.model swp sw vt={vdd/2} vh=0 ron={rp} roff=1e12
.model swn sw vt={vdd/2} vh=0 ron={rn} roff=1e12
.ends
