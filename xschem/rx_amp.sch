v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -540 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -1000 -510 0 0 {name=p4 lab=INP}
C {iopin.sym} -1000 -480 0 0 {name=p5 lab=INN}
C {iopin.sym} -1000 -450 0 0 {name=p6 lab=OUT}
C {iopin.sym} -1000 -420 0 0 {name=p7 lab=RST}
C {iopin.sym} -1000 -390 0 0 {name=p8 lab=RSTB}
C {iopin.sym} -1000 -360 0 0 {name=p9 lab=OFS3}
C {iopin.sym} -1000 -330 0 0 {name=p10 lab=OFS2}
C {iopin.sym} -1000 -300 0 0 {name=p11 lab=OFS1}
C {iopin.sym} -1000 -270 0 0 {name=p12 lab=OFS0}
C {iopin.sym} -1000 -240 0 0 {name=p13 lab=CFT2}
C {iopin.sym} -1000 -210 0 0 {name=p14 lab=CFT1}
C {iopin.sym} -1000 -180 0 0 {name=p15 lab=CFT0}
C {iopin.sym} -1000 -150 0 0 {name=p16 lab=CFTB2}
C {iopin.sym} -1000 -120 0 0 {name=p17 lab=CFTB1}
C {iopin.sym} -1000 -90 0 0 {name=p18 lab=CFTB0}
C {pair_n.sym} 0 0 0 0 {name=xpair cell=qd_pair_n_w8_l10_f4_abab_rows2_d1_dr0}
C {lab_pin.sym} -80 -10 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 10 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 -10 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 10 0 1 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {mirror1_p.sym} 0 -300 0 0 {name=xload cell=qd_mirror_p_w7p5_l2_f4_r1_rows1_d1_dr0}
C {lab_pin.sym} -80 -300 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 80 -300 0 1 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -360 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {mirror3_n.sym} 0 300 0 0 {name=xbias cell=qd_mirror_n_w1_l20_f2_r9x22x1_rows11_d1_dr0}
C {lab_pin.sym} -80 300 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 290 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 310 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 330 0 1 {name=l14 sig_type=std_logic lab=DIVIDER}
C {lab_pin.sym} -20 360 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {mirror2_p.sym} 400 -300 0 0 {name=xdivider cell=qd_mirror_p_w0p5_l5_f2_r1x34_rows12_d1_dr0}
C {lab_pin.sym} 320 -300 0 0 {name=l17 sig_type=std_logic lab=DIVIDER}
C {lab_pin.sym} 480 -310 0 1 {name=l18 sig_type=std_logic lab=TRIMREF}
C {lab_pin.sym} 480 -290 0 1 {name=l19 sig_type=std_logic lab=DIVIDER}
C {lab_pin.sym} 380 -360 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -360 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {mirror5_n.sym} 400 300 0 0 {name=xtrim cell=qd_mirror_n_w0p3_l10_f2_r1x2x4x8x8_rows24_d1_dr0}
C {lab_pin.sym} 320 300 0 0 {name=l22 sig_type=std_logic lab=TRIMREF}
C {lab_pin.sym} 480 260 0 1 {name=l23 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 480 280 0 1 {name=l24 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 480 300 0 1 {name=l25 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 480 320 0 1 {name=l26 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 480 340 0 1 {name=l27 sig_type=std_logic lab=PEDESTAL}
C {lab_pin.sym} 380 420 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 300 0 0 {name=l31 sig_type=std_logic lab=OFS0}
C {lab_pin.sym} 820 330 0 1 {name=l32 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 820 300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 940 300 0 0 {name=l35 sig_type=std_logic lab=OFS1}
C {lab_pin.sym} 980 330 0 1 {name=l36 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 980 300 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 1100 300 0 0 {name=l39 sig_type=std_logic lab=OFS2}
C {lab_pin.sym} 1140 330 0 1 {name=l40 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1140 300 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 1260 300 0 0 {name=l43 sig_type=std_logic lab=OFS3}
C {lab_pin.sym} 1300 330 0 1 {name=l44 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1300 300 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 300 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 330 0 1 {name=l48 sig_type=std_logic lab=PEDESTAL}
C {lab_pin.sym} 1460 300 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=1u w=74.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -70 0 1 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -100 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RZ w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l54 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 -70 0 0 {name=l55 sig_type=std_logic lab=ZC}
C {cap4.sym} 1200 -100 0 0 {name=xcc cell=qd_caparray_w8p79_l9p16_k17x1x2x4_ring1_tw_bw}
C {lab_pin.sym} 1120 -100 0 0 {name=l56 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1280 -140 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 -120 0 1 {name=l58 sig_type=std_logic lab=MILLER0}
C {lab_pin.sym} 1280 -100 0 1 {name=l59 sig_type=std_logic lab=MILLER1}
C {lab_pin.sym} 1280 -80 0 1 {name=l60 sig_type=std_logic lab=MILLER2}
C {lab_pin.sym} 1200 0 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {tgate.sym} 1500 -100 0 0 {name=xmillersw0 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 1420 -100 0 0 {name=l62 sig_type=std_logic lab=MILLER0}
C {lab_pin.sym} 1580 -100 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 -160 0 0 {name=l64 sig_type=std_logic lab=CFT0}
C {lab_pin.sym} 1520 -160 0 1 {name=l65 sig_type=std_logic lab=CFTB0}
C {lab_pin.sym} 1480 -40 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -40 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {tgate.sym} 1800 -100 0 0 {name=xmillersw1 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 1720 -100 0 0 {name=l68 sig_type=std_logic lab=MILLER1}
C {lab_pin.sym} 1880 -100 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 -160 0 0 {name=l70 sig_type=std_logic lab=CFT1}
C {lab_pin.sym} 1820 -160 0 1 {name=l71 sig_type=std_logic lab=CFTB1}
C {lab_pin.sym} 1780 -40 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -40 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {tgate.sym} 2100 -100 0 0 {name=xmillersw2 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 2020 -100 0 0 {name=l74 sig_type=std_logic lab=MILLER2}
C {lab_pin.sym} 2180 -100 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 -160 0 0 {name=l76 sig_type=std_logic lab=CFT2}
C {lab_pin.sym} 2120 -160 0 1 {name=l77 sig_type=std_logic lab=CFTB2}
C {lab_pin.sym} 2080 -40 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -40 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {tgate.sym} 800 -500 0 0 {name=xresetsw cell=qd_tgate_wn8_wp16_l0p13_f4_rings0}
C {lab_pin.sym} 720 -500 0 0 {name=l80 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 -500 0 1 {name=l81 sig_type=std_logic lab=XR}
C {lab_pin.sym} 780 -560 0 0 {name=l82 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 -560 0 1 {name=l83 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 780 -440 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -440 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -500 0 0 {name=RZR w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -530 0 0 {name=l86 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1000 -470 0 0 {name=l87 sig_type=std_logic lab=ZR}
C {cap1_bare.sym} 1200 -500 0 0 {name=xcr cell=qd_caparray_w25p5_l25p5_k4_ring0_tw_bw}
C {lab_pin.sym} 1120 -500 0 0 {name=l88 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 1280 -500 0 1 {name=l89 sig_type=std_logic lab=OUT}
