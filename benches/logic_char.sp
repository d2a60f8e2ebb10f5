* logic_char bench, generated from xschem/tb_logic_char.sch by xschem/netlist.sh; do not edit
* ----------------------------------------------------------------------------
* logic_char.sp  Testbench deck of logic_char
* ----------------------------------------------------------------------------
**.subckt tb_logic_char
xpre in n0 vdd 0 inv
xin n0 n1 vdd 0 inv
xdut n1 n2 vdut 0 inv
xl1 n2 load1 vdd 0 inv
xf1 load1 far1 vdd 0 inv
xf2 load1 far2 vdd 0 inv
xf3 load1 far3 vdd 0 inv
xf4 load1 far4 vdd 0 inv
xl2 n2 load2 vdd 0 inv
xf5 load2 far5 vdd 0 inv
xf6 load2 far6 vdd 0 inv
xf7 load2 far7 vdd 0 inv
xf8 load2 far8 vdd 0 inv
xl3 n2 load3 vdd 0 inv
xf9 load3 far9 vdd 0 inv
xf10 load3 far10 vdd 0 inv
xf11 load3 far11 vdd 0 inv
xf12 load3 far12 vdd 0 inv
xl4 n2 load4 vdd 0 inv
xf13 load4 far13 vdd 0 inv
xf14 load4 far14 vdd 0 inv
xf15 load4 far15 vdd 0 inv
xf16 load4 far16 vdd 0 inv
xs1 n1 side1 vdd 0 inv
xsf1 side1 sidefar1 vdd 0 inv
xsf2 side1 sidefar2 vdd 0 inv
xsf3 side1 sidefar3 vdd 0 inv
xsf4 side1 sidefar4 vdd 0 inv
xs2 n1 side2 vdd 0 inv
xsf5 side2 sidefar5 vdd 0 inv
xsf6 side2 sidefar6 vdd 0 inv
xsf7 side2 sidefar7 vdd 0 inv
xsf8 side2 sidefar8 vdd 0 inv
xs3 n1 side3 vdd 0 inv
xsf9 side3 sidefar9 vdd 0 inv
xsf10 side3 sidefar10 vdd 0 inv
xsf11 side3 sidefar11 vdd 0 inv
xsf12 side3 sidefar12 vdd 0 inv
xp1 n0 pside1 vdd 0 inv
xpf1 pside1 psidefar1 vdd 0 inv
xpf2 pside1 psidefar2 vdd 0 inv
xpf3 pside1 psidefar3 vdd 0 inv
xpf4 pside1 psidefar4 vdd 0 inv
xp2 n0 pside2 vdd 0 inv
xpf5 pside2 psidefar5 vdd 0 inv
xpf6 pside2 psidefar6 vdd 0 inv
xpf7 pside2 psidefar7 vdd 0 inv
xpf8 pside2 psidefar8 vdd 0 inv
xp3 n0 pside3 vdd 0 inv
xpf9 pside3 psidefar9 vdd 0 inv
xpf10 pside3 psidefar10 vdd 0 inv
xpf11 pside3 psidefar11 vdd 0 inv
xpf12 pside3 psidefar12 vdd 0 inv
Vin in 0 pulse(0 {vdd} 100p 20p 20p 980p 2n)
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
**** begin user architecture code

.control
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


**** end user architecture code
**.ends

* subckt inv left out; signoff supplies the cell netlist
.end
