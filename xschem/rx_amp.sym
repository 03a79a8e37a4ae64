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
T {INP} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
L 4 -40 -60 -40 -40 {}
T {VDD} -40 -37 0 0 0.2 0.2 {hcenter=true}
L 4 0 -60 0 -40 {}
T {RST} 0 -37 0 0 0.2 0.2 {hcenter=true}
L 4 40 -60 40 -40 {}
T {RSTB} 40 -37 0 0 0.2 0.2 {hcenter=true}
L 4 80 -60 80 -40 {}
T {CFT2} 80 -37 0 0 0.2 0.2 {hcenter=true}
L 4 120 -60 120 -40 {}
T {CFT1} 120 -37 0 0 0.2 0.2 {hcenter=true}
L 4 160 -60 160 -40 {}
T {CFT0} 160 -37 0 0 0.2 0.2 {hcenter=true}
L 4 -40 40 -40 60 {}
T {VSS} -40 23 0 0 0.2 0.2 {hcenter=true}
L 4 0 40 0 60 {}
T {OFS3} 0 23 0 0 0.2 0.2 {hcenter=true}
L 4 40 40 40 60 {}
T {OFS2} 40 23 0 0 0.2 0.2 {hcenter=true}
L 4 80 40 80 60 {}
T {OFS1} 80 23 0 0 0.2 0.2 {hcenter=true}
L 4 120 40 120 60 {}
T {OFS0} 120 23 0 0 0.2 0.2 {hcenter=true}
L 4 160 40 160 60 {}
T {CFTB2} 160 23 0 0 0.2 0.2 {hcenter=true}
L 4 200 40 200 60 {}
T {CFTB1} 200 23 0 0 0.2 0.2 {hcenter=true}
L 4 240 40 240 60 {}
T {CFTB0} 240 23 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=RST dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=RSTB dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=OFS3 dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=OFS2 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=OFS1 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=OFS0 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=CFT2 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=CFT1 dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=CFT0 dir=inout}
B 5 157.5 57.5 162.5 62.5 {name=CFTB2 dir=inout}
B 5 197.5 57.5 202.5 62.5 {name=CFTB1 dir=inout}
B 5 237.5 57.5 242.5 62.5 {name=CFTB0 dir=inout}
T {@symname} -80 -85 0 0 0.2 0.2 {}
T {@name} 80 -85 0 1 0.2 0.2 {}
