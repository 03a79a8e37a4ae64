v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=qd_cap1_bare"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {TOP} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
L 4 60 0 80 0 {}
T {BOT0} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=BOT0 dir=inout}
T {@symname} -60 -85 0 0 0.2 0.2 {}
T {@name} 60 -85 0 1 0.2 0.2 {}
T {@cell} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
