v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l='L*1u' w='WN*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=M2 l='L*1u' w='WP*1u' ng='NF' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
