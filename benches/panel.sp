* reference panel, one rx line
.param panel_r=8k panel_cp=20p panel_cd=5p panel_cm=0.6p panel_cx=1p
.param panel_touch=-0.06p

* an instance takes touch={panel_touch} for a touched line
.subckt panel_line RX TX CE LEFT RIGHT GND touch=0
R1 RX n1 {panel_r/8}
R2 n1 n2 {panel_r/8}
R3 n2 n3 {panel_r/8}
R4 n3 n4 {panel_r/8}
R5 n4 n5 {panel_r/8}
R6 n5 n6 {panel_r/8}
R7 n6 n7 {panel_r/8}
R8 n7 n8 {panel_r/8}

* to ac ground
Cp1 n1 GND {panel_cp/8}
Cp2 n2 GND {panel_cp/8}
Cp3 n3 GND {panel_cp/8}
Cp4 n4 GND {panel_cp/8}
Cp5 n5 GND {panel_cp/8}
Cp6 n6 GND {panel_cp/8}
Cp7 n7 GND {panel_cp/8}
Cp8 n8 GND {panel_cp/8}

* to the common electrode
Cd1 n1 CE {panel_cd/8}
Cd2 n2 CE {panel_cd/8}
Cd3 n3 CE {panel_cd/8}
Cd4 n4 CE {panel_cd/8}
Cd5 n5 CE {panel_cd/8}
Cd6 n6 CE {panel_cd/8}
Cd7 n7 CE {panel_cd/8}
Cd8 n8 CE {panel_cd/8}

* to the neighbours
Cl1 n1 LEFT {panel_cx/8}
Cl2 n2 LEFT {panel_cx/8}
Cl3 n3 LEFT {panel_cx/8}
Cl4 n4 LEFT {panel_cx/8}
Cl5 n5 LEFT {panel_cx/8}
Cl6 n6 LEFT {panel_cx/8}
Cl7 n7 LEFT {panel_cx/8}
Cl8 n8 LEFT {panel_cx/8}
Cr1 n1 RIGHT {panel_cx/8}
Cr2 n2 RIGHT {panel_cx/8}
Cr3 n3 RIGHT {panel_cx/8}
Cr4 n4 RIGHT {panel_cx/8}
Cr5 n5 RIGHT {panel_cx/8}
Cr6 n6 RIGHT {panel_cx/8}
Cr7 n7 RIGHT {panel_cx/8}
Cr8 n8 RIGHT {panel_cx/8}

* to the driven tx line, far end
Cm n8 TX {panel_cm + touch}
.ends
