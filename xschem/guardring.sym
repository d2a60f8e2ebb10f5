v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 60 -40 80 -40 {}
L 7 -80 0 -60 0 {}
L 7 60 40 80 40 {}
L 7 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 77.5 37.5 82.5 42.5 {name=S dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -35 -95 0 0 0.3 0.3 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {D} 55 -44 0 1 0.2 0.2 {}
T {G} -55 -4 0 0 0.2 0.2 {}
T {S} 55 36 0 1 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
