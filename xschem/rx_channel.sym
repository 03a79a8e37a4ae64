v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
T {VREF} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {RXL} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {RX} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {RXR} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {TXB} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {IBIAS} -75 44 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {OUT} 75 -56 0 1 0.2 0.2 {}
L 4 -40 -90 -40 -70 {}
T {VDD} -40 -67 0 0 0.2 0.2 {hcenter=true}
L 4 0 -90 0 -70 {}
T {RST} 0 -67 0 0 0.2 0.2 {hcenter=true}
L 4 40 -90 40 -70 {}
T {SEL1} 40 -67 0 0 0.2 0.2 {hcenter=true}
L 4 80 -90 80 -70 {}
T {SEL0} 80 -67 0 0 0.2 0.2 {hcenter=true}
L 4 -40 70 -40 90 {}
T {VSS} -40 53 0 0 0.2 0.2 {hcenter=true}
L 4 0 70 0 90 {}
T {OFS3} 0 53 0 0 0.2 0.2 {hcenter=true}
L 4 40 70 40 90 {}
T {OFS2} 40 53 0 0 0.2 0.2 {hcenter=true}
L 4 80 70 80 90 {}
T {OFS1} 80 53 0 0 0.2 0.2 {hcenter=true}
L 4 120 70 120 90 {}
T {OFS0} 120 53 0 0 0.2 0.2 {hcenter=true}
L 4 160 70 160 90 {}
T {CFT2} 160 53 0 0 0.2 0.2 {hcenter=true}
L 4 200 70 200 90 {}
T {CFT1} 200 53 0 0 0.2 0.2 {hcenter=true}
L 4 240 70 240 90 {}
T {CFT0} 240 53 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -92.5 -37.5 -87.5 {name=VDD dir=inout}
B 5 -42.5 87.5 -37.5 92.5 {name=VSS dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=IBIAS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VREF dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RX dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RXL dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=RXR dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=TXB dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=RST dir=inout}
B 5 37.5 -92.5 42.5 -87.5 {name=SEL1 dir=inout}
B 5 77.5 -92.5 82.5 -87.5 {name=SEL0 dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=OFS3 dir=inout}
B 5 37.5 87.5 42.5 92.5 {name=OFS2 dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=OFS1 dir=inout}
B 5 117.5 87.5 122.5 92.5 {name=OFS0 dir=inout}
B 5 157.5 87.5 162.5 92.5 {name=CFT2 dir=inout}
B 5 197.5 87.5 202.5 92.5 {name=CFT1 dir=inout}
B 5 237.5 87.5 242.5 92.5 {name=CFT0 dir=inout}
T {@symname} -80 -115 0 0 0.2 0.2 {}
T {@name} 80 -115 0 1 0.2 0.2 {}
