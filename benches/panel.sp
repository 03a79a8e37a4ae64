* reference panel
.param panel_r=8k panel_cp=20p panel_cd=5p panel_cm=0.6p panel_cx=1p
.param panel_touch=-0.06p

* one rx line of eight sections, S1 at the pad and S8 at the far end. The part
* of CM that a touch takes away goes to TXU, which follows TX on an untouched
* line and holds still on a touched one, so that a touch can move from line to
* line within one transient and the line's load stays the same.
.subckt panel_rx RX S1 S2 S3 S4 S5 S6 S7 S8 TX TXU CE GND
R1 RX S1 {panel_r/8}
R2 S1 S2 {panel_r/8}
R3 S2 S3 {panel_r/8}
R4 S3 S4 {panel_r/8}
R5 S4 S5 {panel_r/8}
R6 S5 S6 {panel_r/8}
R7 S6 S7 {panel_r/8}
R8 S7 S8 {panel_r/8}

* to ac ground
Cp1 S1 GND {panel_cp/8}
Cp2 S2 GND {panel_cp/8}
Cp3 S3 GND {panel_cp/8}
Cp4 S4 GND {panel_cp/8}
Cp5 S5 GND {panel_cp/8}
Cp6 S6 GND {panel_cp/8}
Cp7 S7 GND {panel_cp/8}
Cp8 S8 GND {panel_cp/8}

* to the common electrode
Cd1 S1 CE {panel_cd/8}
Cd2 S2 CE {panel_cd/8}
Cd3 S3 CE {panel_cd/8}
Cd4 S4 CE {panel_cd/8}
Cd5 S5 CE {panel_cd/8}
Cd6 S6 CE {panel_cd/8}
Cd7 S7 CE {panel_cd/8}
Cd8 S8 CE {panel_cd/8}

* to the driven tx line, far end
Cm S8 TX {panel_cm + panel_touch}
Ctouch S8 TXU {-panel_touch}
.ends

* two neighbouring lines, section to section
.subckt panel_coupling A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8
Cx1 A1 B1 {panel_cx/8}
Cx2 A2 B2 {panel_cx/8}
Cx3 A3 B3 {panel_cx/8}
Cx4 A4 B4 {panel_cx/8}
Cx5 A5 B5 {panel_cx/8}
Cx6 A6 B6 {panel_cx/8}
Cx7 A7 B7 {panel_cx/8}
Cx8 A8 B8 {panel_cx/8}
.ends

* one line whose neighbours are held at LEFT and RIGHT, for benches of one slice
.subckt panel_line RX TX CE LEFT RIGHT GND
xrx RX s1 s2 s3 s4 s5 s6 s7 s8 TX TX CE GND panel_rx
xleft s1 s2 s3 s4 s5 s6 s7 s8 LEFT LEFT LEFT LEFT LEFT LEFT LEFT LEFT panel_coupling
xright s1 s2 s3 s4 s5 s6 s7 s8 RIGHT RIGHT RIGHT RIGHT RIGHT RIGHT RIGHT RIGHT panel_coupling
.ends

* fourteen lines under one tx line; the end lines have one neighbour each
.subckt panel RX1 RX2 RX3 RX4 RX5 RX6 RX7 RX8 RX9 RX10 RX11 RX12 RX13 RX14
+ TXU1 TXU2 TXU3 TXU4 TXU5 TXU6 TXU7 TXU8 TXU9 TXU10 TXU11 TXU12 TXU13 TXU14 TX CE GND
xrx1 RX1 a1 a2 a3 a4 a5 a6 a7 a8 TX TXU1 CE GND panel_rx
xrx2 RX2 b1 b2 b3 b4 b5 b6 b7 b8 TX TXU2 CE GND panel_rx
xrx3 RX3 c1 c2 c3 c4 c5 c6 c7 c8 TX TXU3 CE GND panel_rx
xrx4 RX4 d1 d2 d3 d4 d5 d6 d7 d8 TX TXU4 CE GND panel_rx
xrx5 RX5 e1 e2 e3 e4 e5 e6 e7 e8 TX TXU5 CE GND panel_rx
xrx6 RX6 f1 f2 f3 f4 f5 f6 f7 f8 TX TXU6 CE GND panel_rx
xrx7 RX7 g1 g2 g3 g4 g5 g6 g7 g8 TX TXU7 CE GND panel_rx
xrx8 RX8 h1 h2 h3 h4 h5 h6 h7 h8 TX TXU8 CE GND panel_rx
xrx9 RX9 i1 i2 i3 i4 i5 i6 i7 i8 TX TXU9 CE GND panel_rx
xrx10 RX10 j1 j2 j3 j4 j5 j6 j7 j8 TX TXU10 CE GND panel_rx
xrx11 RX11 k1 k2 k3 k4 k5 k6 k7 k8 TX TXU11 CE GND panel_rx
xrx12 RX12 l1 l2 l3 l4 l5 l6 l7 l8 TX TXU12 CE GND panel_rx
xrx13 RX13 m1 m2 m3 m4 m5 m6 m7 m8 TX TXU13 CE GND panel_rx
xrx14 RX14 n1 n2 n3 n4 n5 n6 n7 n8 TX TXU14 CE GND panel_rx
xab a1 a2 a3 a4 a5 a6 a7 a8 b1 b2 b3 b4 b5 b6 b7 b8 panel_coupling
xbc b1 b2 b3 b4 b5 b6 b7 b8 c1 c2 c3 c4 c5 c6 c7 c8 panel_coupling
xcd c1 c2 c3 c4 c5 c6 c7 c8 d1 d2 d3 d4 d5 d6 d7 d8 panel_coupling
xde d1 d2 d3 d4 d5 d6 d7 d8 e1 e2 e3 e4 e5 e6 e7 e8 panel_coupling
xef e1 e2 e3 e4 e5 e6 e7 e8 f1 f2 f3 f4 f5 f6 f7 f8 panel_coupling
xfg f1 f2 f3 f4 f5 f6 f7 f8 g1 g2 g3 g4 g5 g6 g7 g8 panel_coupling
xgh g1 g2 g3 g4 g5 g6 g7 g8 h1 h2 h3 h4 h5 h6 h7 h8 panel_coupling
xhi h1 h2 h3 h4 h5 h6 h7 h8 i1 i2 i3 i4 i5 i6 i7 i8 panel_coupling
xij i1 i2 i3 i4 i5 i6 i7 i8 j1 j2 j3 j4 j5 j6 j7 j8 panel_coupling
xjk j1 j2 j3 j4 j5 j6 j7 j8 k1 k2 k3 k4 k5 k6 k7 k8 panel_coupling
xkl k1 k2 k3 k4 k5 k6 k7 k8 l1 l2 l3 l4 l5 l6 l7 l8 panel_coupling
xlm l1 l2 l3 l4 l5 l6 l7 l8 m1 m2 m3 m4 m5 m6 m7 m8 panel_coupling
xmn m1 m2 m3 m4 m5 m6 m7 m8 n1 n2 n3 n4 n5 n6 n7 n8 panel_coupling
.ends
