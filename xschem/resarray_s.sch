v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resarray_s: 1:4 rppd pair of equal segments in series, common tail C, in a ptap guard ring tied to VSS.} 80 -300 0 0 0.4 0.4 {}
T {RA: one segment from A to C; RB1 to RB4: four segments in series from B to C. The generator's series path, no bench row.} 80 -270 0 0 0.3 0.3 {}
T {Segments of w=1u l=8u b=0, in the row D B B A B B D. The two dummies have both ends on VSS; LVS drops them.} 80 -245 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
N 320 -100 320 -30 {lab=A}
N 320 30 320 100 {lab=C}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RA
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=ltRA sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 100 0 1 {name=lbRA sig_type=std_logic lab=C}
N 620 -100 620 -30 {lab=B}
N 620 30 620 100 {lab=n1}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RB1
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=ltRB1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 100 0 1 {name=lbRB1 sig_type=std_logic lab=n1}
N 920 -100 920 -30 {lab=n1}
N 920 30 920 100 {lab=n2}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=RB2
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 920 -100 0 1 {name=ltRB2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 920 100 0 1 {name=lbRB2 sig_type=std_logic lab=n2}
N 1220 -100 1220 -30 {lab=n2}
N 1220 30 1220 100 {lab=n3}
C {sg13g2_pr/rppd.sym} 1220 0 0 0 {name=RB3
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=ltRB3 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 100 0 1 {name=lbRB3 sig_type=std_logic lab=n3}
N 1520 -100 1520 -30 {lab=n3}
N 1520 30 1520 100 {lab=C}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=RB4
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=ltRB4 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lbRB4 sig_type=std_logic lab=C}
