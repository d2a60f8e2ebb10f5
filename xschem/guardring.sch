v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guardring: one sg13_lv_nmos inside a closed ptap guard ring tied to VSS.} 80 -300 0 0 0.4 0.4 {}
T {Drain D, gate G, source S, bulk VSS: the ring is the bulk's only tie.} 80 -270 0 0 0.3 0.3 {}
T {w=1u l=0.13u ng=1 m=1. LVS takes the ptap ring as a wire.} 80 -245 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=D}
N 240 0 280 0 {lab=G}
N 320 30 320 100 {lab=S}
N 320 0 360 0 {lab=VSS}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 80 50 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=ld sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 240 0 0 0 {name=lg sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 100 0 1 {name=ls sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 360 0 0 1 {name=lb sig_type=std_logic lab=VSS}
