v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
T {A} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=A dir=inout}
L 4 -100 10 -80 10 {}
T {B} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=B dir=inout}
L 4 80 -10 100 -10 {}
T {Y} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=Y dir=inout}
L 4 -40 30 -40 50 {}
T {VDD} -40 13 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 47.5 -37.5 52.5 {name=VDD dir=inout}
L 4 0 30 0 50 {}
T {VSS} 0 13 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -80 -75 0 0 0.2 0.2 {}
T {@name} 80 -75 0 1 0.2 0.2 {}
