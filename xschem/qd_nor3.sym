v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
T {A} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
L 4 -100 0 -80 0 {}
T {B} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=inout}
L 4 -100 20 -80 20 {}
T {C} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=C dir=inout}
L 4 80 -20 100 -20 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=inout}
L 4 -40 40 -40 60 {}
T {VDD} -40 23 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 57.5 -37.5 62.5 {name=VDD dir=inout}
L 4 0 40 0 60 {}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -80 -85 0 0 0.2 0.2 {}
T {@name} 80 -85 0 1 0.2 0.2 {}
