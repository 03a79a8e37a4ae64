v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=qd_mirror3_n"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
L 4 60 -10 80 -10 {}
T {OUT1} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT1 dir=inout}
L 4 60 10 80 10 {}
T {OUT2} 55 4 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=OUT2 dir=inout}
L 4 60 30 80 30 {}
T {OUT3} 55 24 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=OUT3 dir=inout}
L 4 -20 40 -20 60 {}
T {RAIL} -20 23 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 57.5 -17.5 62.5 {name=RAIL dir=inout}
L 4 20 40 20 60 {}
T {BULK} 20 23 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 57.5 22.5 62.5 {name=BULK dir=inout}
T {@symname} -60 -85 0 0 0.2 0.2 {}
T {@name} 60 -85 0 1 0.2 0.2 {}
T {@cell} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
