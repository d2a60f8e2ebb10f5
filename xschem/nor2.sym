v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=B dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -115 0 0 0.3 0.3 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
T {A} -75 -44 0 0 0.2 0.2 {}
T {B} -75 36 0 0 0.2 0.2 {}
T {Y} 75 -4 0 1 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
