v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=OUT1}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=OUT2}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=OUT3}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=OUT4}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=OUT5}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=RAIL}
C {iopin.sym} -400 10 0 0 {name=p8 lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=M4 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l13 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 140 280 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 310 0 1 {name=l15 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 180 280 0 1 {name=l16 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M5 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 420 0 0 {name=M6 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l21 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 140 420 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 450 0 1 {name=l23 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 180 420 0 1 {name=l24 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 420 0 0 {name=M7 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l25 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 300 420 0 0 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 450 0 1 {name=l27 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 340 420 0 1 {name=l28 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 420 0 0 {name=M8 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l29 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 460 420 0 0 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 450 0 1 {name=l31 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 500 420 0 1 {name=l32 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M9 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} -20 560 0 0 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 590 0 1 {name=l35 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 560 0 1 {name=l36 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 560 0 0 {name=M10 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 530 0 1 {name=l37 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 140 560 0 0 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 590 0 1 {name=l39 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 180 560 0 1 {name=l40 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=M11 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l41 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 300 560 0 0 {name=l42 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 590 0 1 {name=l43 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 340 560 0 1 {name=l44 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=M12 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l45 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 460 560 0 0 {name=l46 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 590 0 1 {name=l47 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 500 560 0 1 {name=l48 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 560 0 0 {name=M13 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l49 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 620 560 0 0 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 590 0 1 {name=l51 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 660 560 0 1 {name=l52 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=M14 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l53 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 780 560 0 0 {name=l54 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 590 0 1 {name=l55 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 820 560 0 1 {name=l56 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=M15 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l57 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 940 560 0 0 {name=l58 sig_type=std_logic lab=IN}
C {lab_pin.sym} 980 590 0 1 {name=l59 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 980 560 0 1 {name=l60 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 560 0 0 {name=M16 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l61 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 1100 560 0 0 {name=l62 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1140 590 0 1 {name=l63 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1140 560 0 1 {name=l64 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M17 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l65 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} -20 700 0 0 {name=l66 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 730 0 1 {name=l67 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 20 700 0 1 {name=l68 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 700 0 0 {name=M18 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l69 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 140 700 0 0 {name=l70 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 730 0 1 {name=l71 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 180 700 0 1 {name=l72 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=M19 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l73 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 300 700 0 0 {name=l74 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 730 0 1 {name=l75 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 340 700 0 1 {name=l76 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=M20 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l77 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 460 700 0 0 {name=l78 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 730 0 1 {name=l79 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 500 700 0 1 {name=l80 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 700 0 0 {name=M21 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l81 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 620 700 0 0 {name=l82 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 730 0 1 {name=l83 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 660 700 0 1 {name=l84 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M22 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l85 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 780 700 0 0 {name=l86 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 730 0 1 {name=l87 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 820 700 0 1 {name=l88 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 700 0 0 {name=M23 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l89 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 940 700 0 0 {name=l90 sig_type=std_logic lab=IN}
C {lab_pin.sym} 980 730 0 1 {name=l91 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 980 700 0 1 {name=l92 sig_type=std_logic lab=BULK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 700 0 0 {name=M24 l='L*1u' w='NF*W*1u' ng='NF' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l93 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 1100 700 0 0 {name=l94 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1140 730 0 1 {name=l95 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1140 700 0 1 {name=l96 sig_type=std_logic lab=BULK}
