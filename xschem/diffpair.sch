v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair: common-centroid sg13_lv_nmos pair inside a ptap guard ring tied to VSS.} 80 -300 0 0 0.4 0.4 {}
T {Side A: drain DA, gate GA; side B: drain DB, gate GB; common source S, bulk VSS.} 80 -270 0 0 0.3 0.3 {}
T {Each side: w=8u l=0.13u ng=8 m=1, drawn as four units of w=2u ng=2 in two cross-coupled rows.} 80 -245 0 0 0.3 0.3 {}
T {The layout dummies have every terminal on VSS; LVS drops them.} 80 -220 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=DA}
N 240 0 280 0 {lab=GA}
N 320 30 320 100 {lab=S}
N 320 0 360 0 {lab=VSS}
N 620 -100 620 -30 {lab=DB}
N 540 0 580 0 {lab=GB}
N 620 30 620 100 {lab=S}
N 620 0 660 0 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} 80 80 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} 80 110 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} 40 140 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 40 170 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=lda sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 240 0 0 0 {name=lga sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 320 100 0 1 {name=lsa sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 360 0 0 1 {name=lba sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=ldb sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 540 0 0 0 {name=lgb sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 620 100 0 1 {name=lsb sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 660 0 0 1 {name=lbb sig_type=std_logic lab=VSS}
