v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: 1:4 sg13_lv_nmos current mirror inside a ptap guard ring tied to VSS.} 80 -300 0 0 0.4 0.4 {}
T {MIN is the diode-connected input (drain and gate on IN); MOUT the output (drain OUT); sources S, bulk VSS.} 80 -270 0 0 0.3 0.3 {}
T {MIN: w=8u l=2u ng=4, two units of w=4u ng=2; MOUT: w=32u l=2u ng=16, eight units; in two rows BBABB over BBABB.} 80 -245 0 0 0.3 0.3 {}
T {The layout dummies have every terminal on VSS; LVS drops them.} 80 -220 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=IN}
N 240 0 280 0 {lab=IN}
N 320 30 320 100 {lab=S}
N 320 0 360 0 {lab=VSS}
N 620 -100 620 -30 {lab=OUT}
N 540 0 580 0 {lab=IN}
N 620 30 620 100 {lab=S}
N 620 0 660 0 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=ld1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 240 0 0 0 {name=lg1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 100 0 1 {name=ls1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 360 0 0 1 {name=lb1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOUT
l=2u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=ld2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 540 0 0 0 {name=lg2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 620 100 0 1 {name=ls2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 660 0 0 1 {name=lb2 sig_type=std_logic lab=VSS}
