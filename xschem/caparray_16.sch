v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray_16: 1:6 cap_cmim unit array, common bottom plate BOT, in a ring of dummy units on VSS.} 80 -300 0 0 0.4 0.4 {}
T {CA: one 10 um x 10 um unit from A to BOT; CB: six units from B to BOT.} 80 -270 0 0 0.3 0.3 {}
T {Core .BB / BAB / BB. with two interior dummies. The eighteen dummy units have both plates on VSS; LVS drops them.} 80 -245 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=A}
N 320 30 320 100 {lab=BOT}
N 620 -100 620 -30 {lab=B}
N 620 30 620 100 {lab=BOT}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=BOT}
C {devices/iopin.sym} 40 110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CA
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=la1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 100 0 1 {name=lb1 sig_type=std_logic lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CB
model=cap_cmim
w=10e-6
l=10e-6
m=6
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=la2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 100 0 1 {name=lb2 sig_type=std_logic lab=BOT}
