v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_char: fan-out-of-4 delay of the inverter inv and the energy that one input transition draws from its supply.} -500 -420 0 0 0.4 0.4 {}
T {Vin (0 to vdd, 20 ps edges, 2 ns period) drives xpre, whose output n0 drives the shaping inverter xin. n0 and n1 each drive three more} -500 -385 0 0 0.3 0.3 {}
T {inverters loaded by four (xp1 to xp3, xs1 to xs3), so n1 has a fan-out of 4 and the edge of an FO4 stage.} -500 -360 0 0 0.3 0.3 {}
T {xdut takes n1 to n2. n2 drives xl1 to xl4, and each of those drives four more (xf1 to xf16), so the loads see their own Miller charge.} -500 -335 0 0 0.3 0.3 {}
T {Only xdut sits on Vdut, so i(vdut) is its supply current. Figures come from the second period, after the start-up transient.} -500 -310 0 0 0.3 0.3 {}
T {tphl_ps: n1 rising through vdd/2 to n2 falling through vdd/2. tplh_ps: n1 falling to n2 rising. fo4_ps = (tphl_ps + tplh_ps) / 2.} -500 -285 0 0 0.3 0.3 {}
T {e_fall_fj is the energy drawn from Vdut over 2.1 to 3.1 ns (Vin rises, n2 falls), e_rise_fj that over 3.1 to 4.1 ns (n2 rises).} -500 -260 0 0 0.3 0.3 {}
T {Each window opens at a Vin edge, two stages ahead of n1. e_tr_fj = (e_rise_fj + e_fall_fj) / 2. signoff supplies vdd, models and the cell.} -500 -235 0 0 0.3 0.3 {}
C {inv.sym} -400 0 0 0 {name=xpre}
C {devices/lab_pin.sym} -500 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -300 0 0 1 {name=l2 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -400 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 100 0 1 {name=l4 sig_type=std_logic lab=0}
C {inv.sym} 0 0 0 0 {name=xin}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 100 0 1 {name=l8 sig_type=std_logic lab=0}
C {inv.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l11 sig_type=std_logic lab=vdut}
C {devices/lab_pin.sym} 400 100 0 1 {name=l12 sig_type=std_logic lab=0}
C {inv.sym} 800 0 0 0 {name=xl1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 0 0 1 {name=l14 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 100 0 1 {name=l16 sig_type=std_logic lab=0}
C {inv.sym} 1150 0 0 0 {name=xf1}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l17 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l18 sig_type=std_logic lab=far1}
C {devices/lab_pin.sym} 1150 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 100 0 1 {name=l20 sig_type=std_logic lab=0}
C {inv.sym} 1500 0 0 0 {name=xf2}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l21 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l22 sig_type=std_logic lab=far2}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 100 0 1 {name=l24 sig_type=std_logic lab=0}
C {inv.sym} 1850 0 0 0 {name=xf3}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l25 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1950 0 0 1 {name=l26 sig_type=std_logic lab=far3}
C {devices/lab_pin.sym} 1850 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 100 0 1 {name=l28 sig_type=std_logic lab=0}
C {inv.sym} 2200 0 0 0 {name=xf4}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l29 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l30 sig_type=std_logic lab=far4}
C {devices/lab_pin.sym} 2200 -100 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l32 sig_type=std_logic lab=0}
C {inv.sym} 800 300 0 0 {name=xl2}
C {devices/lab_pin.sym} 700 300 0 0 {name=l33 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 300 0 1 {name=l34 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 800 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 400 0 1 {name=l36 sig_type=std_logic lab=0}
C {inv.sym} 1150 300 0 0 {name=xf5}
C {devices/lab_pin.sym} 1050 300 0 0 {name=l37 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l38 sig_type=std_logic lab=far5}
C {devices/lab_pin.sym} 1150 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 400 0 1 {name=l40 sig_type=std_logic lab=0}
C {inv.sym} 1500 300 0 0 {name=xf6}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l41 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l42 sig_type=std_logic lab=far6}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 400 0 1 {name=l44 sig_type=std_logic lab=0}
C {inv.sym} 1850 300 0 0 {name=xf7}
C {devices/lab_pin.sym} 1750 300 0 0 {name=l45 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1950 300 0 1 {name=l46 sig_type=std_logic lab=far7}
C {devices/lab_pin.sym} 1850 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 400 0 1 {name=l48 sig_type=std_logic lab=0}
C {inv.sym} 2200 300 0 0 {name=xf8}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l49 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l50 sig_type=std_logic lab=far8}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l52 sig_type=std_logic lab=0}
C {inv.sym} 800 600 0 0 {name=xl3}
C {devices/lab_pin.sym} 700 600 0 0 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 600 0 1 {name=l54 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 800 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 700 0 1 {name=l56 sig_type=std_logic lab=0}
C {inv.sym} 1150 600 0 0 {name=xf9}
C {devices/lab_pin.sym} 1050 600 0 0 {name=l57 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1250 600 0 1 {name=l58 sig_type=std_logic lab=far9}
C {devices/lab_pin.sym} 1150 500 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 700 0 1 {name=l60 sig_type=std_logic lab=0}
C {inv.sym} 1500 600 0 0 {name=xf10}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l61 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1600 600 0 1 {name=l62 sig_type=std_logic lab=far10}
C {devices/lab_pin.sym} 1500 500 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l64 sig_type=std_logic lab=0}
C {inv.sym} 1850 600 0 0 {name=xf11}
C {devices/lab_pin.sym} 1750 600 0 0 {name=l65 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1950 600 0 1 {name=l66 sig_type=std_logic lab=far11}
C {devices/lab_pin.sym} 1850 500 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 700 0 1 {name=l68 sig_type=std_logic lab=0}
C {inv.sym} 2200 600 0 0 {name=xf12}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l69 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 2300 600 0 1 {name=l70 sig_type=std_logic lab=far12}
C {devices/lab_pin.sym} 2200 500 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 700 0 1 {name=l72 sig_type=std_logic lab=0}
C {inv.sym} 800 900 0 0 {name=xl4}
C {devices/lab_pin.sym} 700 900 0 0 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 900 0 1 {name=l74 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 800 800 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l76 sig_type=std_logic lab=0}
C {inv.sym} 1150 900 0 0 {name=xf13}
C {devices/lab_pin.sym} 1050 900 0 0 {name=l77 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1250 900 0 1 {name=l78 sig_type=std_logic lab=far13}
C {devices/lab_pin.sym} 1150 800 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 1000 0 1 {name=l80 sig_type=std_logic lab=0}
C {inv.sym} 1500 900 0 0 {name=xf14}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l81 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1600 900 0 1 {name=l82 sig_type=std_logic lab=far14}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1000 0 1 {name=l84 sig_type=std_logic lab=0}
C {inv.sym} 1850 900 0 0 {name=xf15}
C {devices/lab_pin.sym} 1750 900 0 0 {name=l85 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1950 900 0 1 {name=l86 sig_type=std_logic lab=far15}
C {devices/lab_pin.sym} 1850 800 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 1000 0 1 {name=l88 sig_type=std_logic lab=0}
C {inv.sym} 2200 900 0 0 {name=xf16}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l89 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 2300 900 0 1 {name=l90 sig_type=std_logic lab=far16}
C {devices/lab_pin.sym} 2200 800 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1000 0 1 {name=l92 sig_type=std_logic lab=0}
C {inv.sym} 800 1200 0 0 {name=xs1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l93 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l94 sig_type=std_logic lab=side1}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l96 sig_type=std_logic lab=0}
C {inv.sym} 1150 1200 0 0 {name=xsf1}
C {devices/lab_pin.sym} 1050 1200 0 0 {name=l97 sig_type=std_logic lab=side1}
C {devices/lab_pin.sym} 1250 1200 0 1 {name=l98 sig_type=std_logic lab=sidefar1}
C {devices/lab_pin.sym} 1150 1100 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 1300 0 1 {name=l100 sig_type=std_logic lab=0}
C {inv.sym} 1500 1200 0 0 {name=xsf2}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l101 sig_type=std_logic lab=side1}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l102 sig_type=std_logic lab=sidefar2}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1300 0 1 {name=l104 sig_type=std_logic lab=0}
C {inv.sym} 1850 1200 0 0 {name=xsf3}
C {devices/lab_pin.sym} 1750 1200 0 0 {name=l105 sig_type=std_logic lab=side1}
C {devices/lab_pin.sym} 1950 1200 0 1 {name=l106 sig_type=std_logic lab=sidefar3}
C {devices/lab_pin.sym} 1850 1100 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 1300 0 1 {name=l108 sig_type=std_logic lab=0}
C {inv.sym} 2200 1200 0 0 {name=xsf4}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l109 sig_type=std_logic lab=side1}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l110 sig_type=std_logic lab=sidefar4}
C {devices/lab_pin.sym} 2200 1100 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1300 0 1 {name=l112 sig_type=std_logic lab=0}
C {inv.sym} 800 1500 0 0 {name=xs2}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l113 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l114 sig_type=std_logic lab=side2}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l116 sig_type=std_logic lab=0}
C {inv.sym} 1150 1500 0 0 {name=xsf5}
C {devices/lab_pin.sym} 1050 1500 0 0 {name=l117 sig_type=std_logic lab=side2}
C {devices/lab_pin.sym} 1250 1500 0 1 {name=l118 sig_type=std_logic lab=sidefar5}
C {devices/lab_pin.sym} 1150 1400 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 1600 0 1 {name=l120 sig_type=std_logic lab=0}
C {inv.sym} 1500 1500 0 0 {name=xsf6}
C {devices/lab_pin.sym} 1400 1500 0 0 {name=l121 sig_type=std_logic lab=side2}
C {devices/lab_pin.sym} 1600 1500 0 1 {name=l122 sig_type=std_logic lab=sidefar6}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1600 0 1 {name=l124 sig_type=std_logic lab=0}
C {inv.sym} 1850 1500 0 0 {name=xsf7}
C {devices/lab_pin.sym} 1750 1500 0 0 {name=l125 sig_type=std_logic lab=side2}
C {devices/lab_pin.sym} 1950 1500 0 1 {name=l126 sig_type=std_logic lab=sidefar7}
C {devices/lab_pin.sym} 1850 1400 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 1600 0 1 {name=l128 sig_type=std_logic lab=0}
C {inv.sym} 2200 1500 0 0 {name=xsf8}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l129 sig_type=std_logic lab=side2}
C {devices/lab_pin.sym} 2300 1500 0 1 {name=l130 sig_type=std_logic lab=sidefar8}
C {devices/lab_pin.sym} 2200 1400 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1600 0 1 {name=l132 sig_type=std_logic lab=0}
C {inv.sym} 800 1800 0 0 {name=xs3}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l133 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l134 sig_type=std_logic lab=side3}
C {devices/lab_pin.sym} 800 1700 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1900 0 1 {name=l136 sig_type=std_logic lab=0}
C {inv.sym} 1150 1800 0 0 {name=xsf9}
C {devices/lab_pin.sym} 1050 1800 0 0 {name=l137 sig_type=std_logic lab=side3}
C {devices/lab_pin.sym} 1250 1800 0 1 {name=l138 sig_type=std_logic lab=sidefar9}
C {devices/lab_pin.sym} 1150 1700 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 1900 0 1 {name=l140 sig_type=std_logic lab=0}
C {inv.sym} 1500 1800 0 0 {name=xsf10}
C {devices/lab_pin.sym} 1400 1800 0 0 {name=l141 sig_type=std_logic lab=side3}
C {devices/lab_pin.sym} 1600 1800 0 1 {name=l142 sig_type=std_logic lab=sidefar10}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1900 0 1 {name=l144 sig_type=std_logic lab=0}
C {inv.sym} 1850 1800 0 0 {name=xsf11}
C {devices/lab_pin.sym} 1750 1800 0 0 {name=l145 sig_type=std_logic lab=side3}
C {devices/lab_pin.sym} 1950 1800 0 1 {name=l146 sig_type=std_logic lab=sidefar11}
C {devices/lab_pin.sym} 1850 1700 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 1900 0 1 {name=l148 sig_type=std_logic lab=0}
C {inv.sym} 2200 1800 0 0 {name=xsf12}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l149 sig_type=std_logic lab=side3}
C {devices/lab_pin.sym} 2300 1800 0 1 {name=l150 sig_type=std_logic lab=sidefar12}
C {devices/lab_pin.sym} 2200 1700 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1900 0 1 {name=l152 sig_type=std_logic lab=0}
C {inv.sym} 800 2100 0 0 {name=xp1}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l153 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l154 sig_type=std_logic lab=pside1}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l156 sig_type=std_logic lab=0}
C {inv.sym} 1150 2100 0 0 {name=xpf1}
C {devices/lab_pin.sym} 1050 2100 0 0 {name=l157 sig_type=std_logic lab=pside1}
C {devices/lab_pin.sym} 1250 2100 0 1 {name=l158 sig_type=std_logic lab=psidefar1}
C {devices/lab_pin.sym} 1150 2000 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 2200 0 1 {name=l160 sig_type=std_logic lab=0}
C {inv.sym} 1500 2100 0 0 {name=xpf2}
C {devices/lab_pin.sym} 1400 2100 0 0 {name=l161 sig_type=std_logic lab=pside1}
C {devices/lab_pin.sym} 1600 2100 0 1 {name=l162 sig_type=std_logic lab=psidefar2}
C {devices/lab_pin.sym} 1500 2000 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2200 0 1 {name=l164 sig_type=std_logic lab=0}
C {inv.sym} 1850 2100 0 0 {name=xpf3}
C {devices/lab_pin.sym} 1750 2100 0 0 {name=l165 sig_type=std_logic lab=pside1}
C {devices/lab_pin.sym} 1950 2100 0 1 {name=l166 sig_type=std_logic lab=psidefar3}
C {devices/lab_pin.sym} 1850 2000 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 2200 0 1 {name=l168 sig_type=std_logic lab=0}
C {inv.sym} 2200 2100 0 0 {name=xpf4}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l169 sig_type=std_logic lab=pside1}
C {devices/lab_pin.sym} 2300 2100 0 1 {name=l170 sig_type=std_logic lab=psidefar4}
C {devices/lab_pin.sym} 2200 2000 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 2200 0 1 {name=l172 sig_type=std_logic lab=0}
C {inv.sym} 800 2400 0 0 {name=xp2}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l173 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l174 sig_type=std_logic lab=pside2}
C {devices/lab_pin.sym} 800 2300 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2500 0 1 {name=l176 sig_type=std_logic lab=0}
C {inv.sym} 1150 2400 0 0 {name=xpf5}
C {devices/lab_pin.sym} 1050 2400 0 0 {name=l177 sig_type=std_logic lab=pside2}
C {devices/lab_pin.sym} 1250 2400 0 1 {name=l178 sig_type=std_logic lab=psidefar5}
C {devices/lab_pin.sym} 1150 2300 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 2500 0 1 {name=l180 sig_type=std_logic lab=0}
C {inv.sym} 1500 2400 0 0 {name=xpf6}
C {devices/lab_pin.sym} 1400 2400 0 0 {name=l181 sig_type=std_logic lab=pside2}
C {devices/lab_pin.sym} 1600 2400 0 1 {name=l182 sig_type=std_logic lab=psidefar6}
C {devices/lab_pin.sym} 1500 2300 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2500 0 1 {name=l184 sig_type=std_logic lab=0}
C {inv.sym} 1850 2400 0 0 {name=xpf7}
C {devices/lab_pin.sym} 1750 2400 0 0 {name=l185 sig_type=std_logic lab=pside2}
C {devices/lab_pin.sym} 1950 2400 0 1 {name=l186 sig_type=std_logic lab=psidefar7}
C {devices/lab_pin.sym} 1850 2300 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 2500 0 1 {name=l188 sig_type=std_logic lab=0}
C {inv.sym} 2200 2400 0 0 {name=xpf8}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l189 sig_type=std_logic lab=pside2}
C {devices/lab_pin.sym} 2300 2400 0 1 {name=l190 sig_type=std_logic lab=psidefar8}
C {devices/lab_pin.sym} 2200 2300 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 2500 0 1 {name=l192 sig_type=std_logic lab=0}
C {inv.sym} 800 2700 0 0 {name=xp3}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l193 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 900 2700 0 1 {name=l194 sig_type=std_logic lab=pside3}
C {devices/lab_pin.sym} 800 2600 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2800 0 1 {name=l196 sig_type=std_logic lab=0}
C {inv.sym} 1150 2700 0 0 {name=xpf9}
C {devices/lab_pin.sym} 1050 2700 0 0 {name=l197 sig_type=std_logic lab=pside3}
C {devices/lab_pin.sym} 1250 2700 0 1 {name=l198 sig_type=std_logic lab=psidefar9}
C {devices/lab_pin.sym} 1150 2600 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 2800 0 1 {name=l200 sig_type=std_logic lab=0}
C {inv.sym} 1500 2700 0 0 {name=xpf10}
C {devices/lab_pin.sym} 1400 2700 0 0 {name=l201 sig_type=std_logic lab=pside3}
C {devices/lab_pin.sym} 1600 2700 0 1 {name=l202 sig_type=std_logic lab=psidefar10}
C {devices/lab_pin.sym} 1500 2600 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2800 0 1 {name=l204 sig_type=std_logic lab=0}
C {inv.sym} 1850 2700 0 0 {name=xpf11}
C {devices/lab_pin.sym} 1750 2700 0 0 {name=l205 sig_type=std_logic lab=pside3}
C {devices/lab_pin.sym} 1950 2700 0 1 {name=l206 sig_type=std_logic lab=psidefar11}
C {devices/lab_pin.sym} 1850 2600 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 2800 0 1 {name=l208 sig_type=std_logic lab=0}
C {inv.sym} 2200 2700 0 0 {name=xpf12}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l209 sig_type=std_logic lab=pside3}
C {devices/lab_pin.sym} 2300 2700 0 1 {name=l210 sig_type=std_logic lab=psidefar12}
C {devices/lab_pin.sym} 2200 2600 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 2800 0 1 {name=l212 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 400 0 0 {name=Vin value="pulse(0 \{vdd\} 100p 20p 20p 980p 2n)"}
C {devices/lab_pin.sym} -500 370 0 1 {name=l213 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -500 430 0 1 {name=l214 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 400 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 370 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 430 0 1 {name=l216 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 400 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} -100 370 0 1 {name=l217 sig_type=std_logic lab=vdut}
C {devices/lab_pin.sym} -100 430 0 1 {name=l218 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -500 3300 0 0 {name=CONTROL only_toplevel=true
value=".control
tran 0.5p 4.2n
let vsupply = @vdut[dc]
let vhalf = vsupply / 2
meas tran tphl_s trig v(n1) val=$&vhalf rise=1 td=2n targ v(n2) val=$&vhalf fall=1 td=2n
meas tran tplh_s trig v(n1) val=$&vhalf fall=1 td=2n targ v(n2) val=$&vhalf rise=1 td=2n
meas tran q_fall integ i(vdut) from=2.1n to=3.1n
meas tran q_rise integ i(vdut) from=3.1n to=4.1n
let tphl_ps = tphl_s * 1e12
let tplh_ps = tplh_s * 1e12
let fo4_ps = (tphl_ps + tplh_ps) / 2
let e_rise_fj = -q_rise * vsupply * 1e15
let e_fall_fj = -q_fall * vsupply * 1e15
let e_tr_fj = (e_rise_fj + e_fall_fj) / 2
print tphl_ps tplh_ps fo4_ps
print e_rise_fj e_fall_fj e_tr_fj
.endc
"}
