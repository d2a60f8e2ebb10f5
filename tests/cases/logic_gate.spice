* ----------------------------------------------------------------------------
* logic_gate.spice  MOS lines with known counts for logic_cost.py
* ----------------------------------------------------------------------------
.subckt gate A B Y VDD VSS
* pMOS pair, two fingers each
XMPA Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMPB Y B VDD VDD
+ sg13_lv_pmos w=2u l=0.13u
* a comment inside a continued line
+ ng=2
* nMOS stack, one finger and three
xmna xn A VSS VSS SG13_LV_NMOS w=1u l=0.13u
XMNB Y B xn VSS sg13_lv_nmos w=3u
+ l=0.13u ng=3 m=1
X0 VDD A Y VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
XR1 Y xr rppd w=0.5u l=2u
Cw0 A VSS 3.117e-16
.ends gate
