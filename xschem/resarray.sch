v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resarray: 1:4 rppd pair of equal segments, common tail C, in a ptap guard ring tied to VSS.} 80 -300 0 0 0.4 0.4 {}
T {RA: one segment from A to C; RB: four segments in parallel from B to C, the mixer's 150 Ohm baseband load.} 80 -270 0 0 0.3 0.3 {}
T {Segments of w=2u l=4.3u b=0, in the row D B B A B B D. The two dummies have both ends on VSS; LVS drops them.} 80 -245 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=A}
N 320 30 320 100 {lab=C}
N 620 -100 620 -30 {lab=B}
N 620 30 620 100 {lab=C}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RA
w=2e-6
l=4.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=la1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 100 0 1 {name=lc1 sig_type=std_logic lab=C}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RB
w=2e-6
l=4.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=4
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=lb1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 100 0 1 {name=lc2 sig_type=std_logic lab=C}
