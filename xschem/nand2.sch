v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2: two-input CMOS NAND, Y = not (A and B).} 80 -300 0 0 0.4 0.4 {}
T {MNA and MNB in series from VSS to Y through node xn, MNA at VSS. MPA and MPB in parallel from VDD to Y.} 80 -270 0 0 0.3 0.3 {}
T {MNA, MNB, MPA, MPB: w=2u l=0.13u ng=2 each, two fingers of 1 um.} 80 -245 0 0 0.3 0.3 {}
T {The layout has no dummy fingers.} 80 -220 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=VDD}
N 240 0 280 0 {lab=A}
N 320 30 320 100 {lab=Y}
N 320 0 360 0 {lab=VDD}
N 620 -100 620 -30 {lab=VDD}
N 540 0 580 0 {lab=B}
N 620 30 620 100 {lab=Y}
N 620 0 660 0 {lab=VDD}
N 320 200 320 270 {lab=xn}
N 240 300 280 300 {lab=A}
N 320 330 320 400 {lab=VSS}
N 320 300 360 300 {lab=VSS}
N 620 200 620 270 {lab=Y}
N 540 300 580 300 {lab=B}
N 620 330 620 400 {lab=xn}
N 620 300 660 300 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPA
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=ls1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 0 0 0 {name=lg1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 100 0 1 {name=ld1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 0 0 1 {name=lb1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=ls2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=lg2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 100 0 1 {name=ld2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 0 0 1 {name=lb2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNA
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 200 0 1 {name=ld3 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 240 300 0 0 {name=lg3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 400 0 1 {name=ls3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 300 0 1 {name=lb3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 200 0 1 {name=ld4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 300 0 0 {name=lg4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 400 0 1 {name=ls4 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 660 300 0 1 {name=lb4 sig_type=std_logic lab=VSS}
