v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray_30p: the 30 pF baseband capacitor of one mixer path, fifty 20 um x 20 um cap_cmim units.} 80 -300 0 0 0.4 0.4 {}
T {Top plate BB, bottom plate BOT; the mixer ties BOT to VSS. Core of 5 rows by 10 columns.} 80 -270 0 0 0.3 0.3 {}
T {The thirty-four dummy units of the ring have both plates on VSS; LVS drops them.} 80 -245 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=BB}
N 320 30 320 100 {lab=BOT}
C {devices/iopin.sym} 40 20 0 0 {name=p1 lab=BB}
C {devices/iopin.sym} 40 50 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CBB
model=cap_cmim
w=20e-6
l=20e-6
m=50
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 1 {name=la1 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 320 100 0 1 {name=lb1 sig_type=std_logic lab=BOT}
