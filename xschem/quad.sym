v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 80 -60 100 -60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 60 100 60 {}
L 7 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RF dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=G0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=G1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=G2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=G3 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUT2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=OUT3 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -25 -135 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {RF} -75 -64 0 0 0.2 0.2 {}
T {G0} -75 -4 0 0 0.2 0.2 {}
T {G1} -75 16 0 0 0.2 0.2 {}
T {G2} -75 36 0 0 0.2 0.2 {}
T {G3} -75 56 0 0 0.2 0.2 {}
T {OUT0} 75 -64 0 1 0.2 0.2 {}
T {OUT1} 75 -24 0 1 0.2 0.2 {}
T {OUT2} 75 16 0 1 0.2 0.2 {}
T {OUT3} 75 56 0 1 0.2 0.2 {}
T {VSS} -12 80 0 0 0.2 0.2 {}
