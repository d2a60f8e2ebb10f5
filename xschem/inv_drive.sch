v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_drive: CMOS inverter, the largest stage of a switch driver for the 40 um quad switch.} 80 -300 0 0 0.4 0.4 {}
T {Input A, output Y. nMOS bulk on VSS, pMOS bulk on VDD.} 80 -270 0 0 0.3 0.3 {}
T {MN: w=8u l=0.13u ng=2, two fingers of 4 um. MP: w=16u l=0.13u ng=2, two fingers of 8 um.} 80 -245 0 0 0.3 0.3 {}
T {The layout has no dummy fingers.} 80 -220 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=VDD}
N 240 0 280 0 {lab=A}
N 320 30 320 100 {lab=Y}
N 320 0 360 0 {lab=VDD}
N 320 200 320 270 {lab=Y}
N 240 300 280 300 {lab=A}
N 320 330 320 400 {lab=VSS}
N 320 300 360 300 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=ls1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 0 0 0 {name=lg1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 100 0 1 {name=ld1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 0 0 1 {name=lb1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 200 0 1 {name=ld2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 300 0 0 {name=lg2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 400 0 1 {name=ls2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 300 0 1 {name=lb2 sig_type=std_logic lab=VSS}
