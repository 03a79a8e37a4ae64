v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 4 -100 0 -80 0 {}
T {A} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
L 4 80 0 100 0 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=inout}
L 4 -40 20 -40 40 {}
T {VDD} -40 3 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 37.5 -37.5 42.5 {name=VDD dir=inout}
L 4 0 20 0 40 {}
T {VSS} 0 3 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -80 -65 0 0 0.2 0.2 {}
T {@name} 80 -65 0 1 0.2 0.2 {}
