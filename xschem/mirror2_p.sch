v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=OUT1}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=OUT2}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=RAIL}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=BULK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M2 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M3 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=BULK}
