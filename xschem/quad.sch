v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: four sg13_lv_nmos switches from RF to OUT0..OUT3.} 80 -300 0 0 0.4 0.4 {}
T {Switch k: drain RF, gate Gk, source OUTk, bulk VSS.} 80 -270 0 0 0.3 0.3 {}
T {Each switch: w=40u l=0.13u ng=8 m=1.} 80 -245 0 0 0.3 0.3 {}
T {The layout draws each switch as four units of w=10u ng=2.} 80 -220 0 0 0.3 0.3 {}
T {The layout dummies have every terminal on VSS; LVS drops them.} 80 -195 0 0 0.3 0.3 {}
N 200 -100 320 -100 {lab=RF}
N 320 -100 560 -100 {lab=RF}
N 560 -100 800 -100 {lab=RF}
N 800 -100 1040 -100 {lab=RF}
N 320 -100 320 -30 {lab=RF}
N 240 0 280 0 {lab=G0}
N 320 30 320 100 {lab=OUT0}
N 320 0 360 0 {lab=VSS}
N 560 -100 560 -30 {lab=RF}
N 480 0 520 0 {lab=G1}
N 560 30 560 100 {lab=OUT1}
N 560 0 600 0 {lab=VSS}
N 800 -100 800 -30 {lab=RF}
N 720 0 760 0 {lab=G2}
N 800 30 800 100 {lab=OUT2}
N 800 0 840 0 {lab=VSS}
N 1040 -100 1040 -30 {lab=RF}
N 960 0 1000 0 {lab=G3}
N 1040 30 1040 100 {lab=OUT3}
N 1040 0 1080 0 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=RF}
C {devices/ipin.sym} 80 50 0 0 {name=p2 lab=G0}
C {devices/ipin.sym} 80 80 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} 80 110 0 0 {name=p4 lab=G2}
C {devices/ipin.sym} 80 140 0 0 {name=p5 lab=G3}
C {devices/iopin.sym} 40 170 0 0 {name=p6 lab=OUT0}
C {devices/iopin.sym} 40 200 0 0 {name=p7 lab=OUT1}
C {devices/iopin.sym} 40 230 0 0 {name=p8 lab=OUT2}
C {devices/iopin.sym} 40 260 0 0 {name=p9 lab=OUT3}
C {devices/iopin.sym} 40 290 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l1 sig_type=std_logic lab=RF}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M0
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lg0 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 320 100 0 1 {name=lo0 sig_type=std_logic lab=OUT0}
C {devices/lab_pin.sym} 360 0 0 1 {name=lb0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M1
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 0 0 0 {name=lg1 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 560 100 0 1 {name=lo1 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 600 0 0 1 {name=lb1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M2
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 0 0 0 {name=lg2 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 800 100 0 1 {name=lo2 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 840 0 0 1 {name=lb2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=M3
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 0 0 0 {name=lg3 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1040 100 0 1 {name=lo3 sig_type=std_logic lab=OUT3}
C {devices/lab_pin.sym} 1080 0 0 1 {name=lb3 sig_type=std_logic lab=VSS}
