v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=DP}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=DN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M2 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=BULK}
