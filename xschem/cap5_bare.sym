v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=qd_cap5_bare"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
T {TOP} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
L 4 60 -40 80 -40 {}
T {BOT0} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=BOT0 dir=inout}
L 4 60 -20 80 -20 {}
T {BOT1} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BOT1 dir=inout}
L 4 60 0 80 0 {}
T {BOT2} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=BOT2 dir=inout}
L 4 60 20 80 20 {}
T {BOT3} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=BOT3 dir=inout}
L 4 60 40 80 40 {}
T {BOT4} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=BOT4 dir=inout}
T {@symname} -60 -125 0 0 0.2 0.2 {}
T {@name} 60 -125 0 1 0.2 0.2 {}
T {@cell} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
