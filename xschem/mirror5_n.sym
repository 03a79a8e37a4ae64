v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=qd_mirror5_n"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
L 4 60 -40 80 -40 {}
T {OUT1} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT1 dir=inout}
L 4 60 -20 80 -20 {}
T {OUT2} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT2 dir=inout}
L 4 60 0 80 0 {}
T {OUT3} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT3 dir=inout}
L 4 60 20 80 20 {}
T {OUT4} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT4 dir=inout}
L 4 60 40 80 40 {}
T {OUT5} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT5 dir=inout}
L 4 -20 100 -20 120 {}
T {RAIL} -20 83 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 117.5 -17.5 122.5 {name=RAIL dir=inout}
L 4 20 100 20 120 {}
T {BULK} 20 83 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 117.5 22.5 122.5 {name=BULK dir=inout}
T {@symname} -60 -145 0 0 0.2 0.2 {}
T {@name} 60 -145 0 1 0.2 0.2 {}
T {@cell} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
