v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=qd_tgate"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
L 4 60 0 80 0 {}
T {B} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
L 4 -20 -60 -20 -40 {}
T {EN} -20 -37 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -62.5 -17.5 -57.5 {name=EN dir=inout}
L 4 20 -60 20 -40 {}
T {ENB} 20 -37 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -62.5 22.5 -57.5 {name=ENB dir=inout}
L 4 -20 40 -20 60 {}
T {VDD} -20 23 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 57.5 -17.5 62.5 {name=VDD dir=inout}
L 4 20 40 20 60 {}
T {VSS} 20 23 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} -60 -85 0 0 0.2 0.2 {}
T {@name} 60 -85 0 1 0.2 0.2 {}
T {@cell} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
