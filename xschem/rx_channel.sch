v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -540 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -1000 -510 0 0 {name=p4 lab=VREF}
C {iopin.sym} -1000 -480 0 0 {name=p5 lab=RX}
C {iopin.sym} -1000 -450 0 0 {name=p6 lab=RXL}
C {iopin.sym} -1000 -420 0 0 {name=p7 lab=RXR}
C {iopin.sym} -1000 -390 0 0 {name=p8 lab=OUT}
C {iopin.sym} -1000 -360 0 0 {name=p9 lab=TXB}
C {iopin.sym} -1000 -330 0 0 {name=p10 lab=RST}
C {iopin.sym} -1000 -300 0 0 {name=p11 lab=SEL1}
C {iopin.sym} -1000 -270 0 0 {name=p12 lab=SEL0}
C {iopin.sym} -1000 -240 0 0 {name=p13 lab=OFS3}
C {iopin.sym} -1000 -210 0 0 {name=p14 lab=OFS2}
C {iopin.sym} -1000 -180 0 0 {name=p15 lab=OFS1}
C {iopin.sym} -1000 -150 0 0 {name=p16 lab=OFS0}
C {iopin.sym} -1000 -120 0 0 {name=p17 lab=CFT2}
C {iopin.sym} -1000 -90 0 0 {name=p18 lab=CFT1}
C {iopin.sym} -1000 -60 0 0 {name=p19 lab=CFT0}
C {rx_amp.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -40 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=RX}
C {lab_pin.sym} 100 -20 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 -60 0 0 {name=l7 sig_type=std_logic lab=RST}
C {lab_pin.sym} 40 -60 0 1 {name=l8 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 0 60 0 0 {name=l9 sig_type=std_logic lab=OFS3}
C {lab_pin.sym} 40 60 0 1 {name=l10 sig_type=std_logic lab=OFS2}
C {lab_pin.sym} 80 60 0 1 {name=l11 sig_type=std_logic lab=OFS1}
C {lab_pin.sym} 120 60 0 1 {name=l12 sig_type=std_logic lab=OFS0}
C {lab_pin.sym} 80 -60 0 1 {name=l13 sig_type=std_logic lab=CFT2}
C {lab_pin.sym} 120 -60 0 1 {name=l14 sig_type=std_logic lab=CFT1}
C {lab_pin.sym} 160 -60 0 1 {name=l15 sig_type=std_logic lab=CFT0}
C {lab_pin.sym} 160 60 0 1 {name=l16 sig_type=std_logic lab=CFTB2}
C {lab_pin.sym} 200 60 0 1 {name=l17 sig_type=std_logic lab=CFTB1}
C {lab_pin.sym} 240 60 0 1 {name=l18 sig_type=std_logic lab=CFTB0}
C {cap5.sym} 0 -400 0 0 {name=xcf cell=qd_caparray_w8p79_l9p16_k18x1x2x4x5_ring1_tn_bw}
C {lab_pin.sym} -80 -400 0 0 {name=l19 sig_type=std_logic lab=RX}
C {lab_pin.sym} 80 -440 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 -420 0 1 {name=l21 sig_type=std_logic lab=CF0}
C {lab_pin.sym} 80 -400 0 1 {name=l22 sig_type=std_logic lab=CF1}
C {lab_pin.sym} 80 -380 0 1 {name=l23 sig_type=std_logic lab=CF2}
C {lab_pin.sym} 80 -360 0 1 {name=l24 sig_type=std_logic lab=TXB}
C {lab_pin.sym} 0 -300 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {tgate.sym} 400 -400 0 0 {name=xcft0 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 320 -400 0 0 {name=l26 sig_type=std_logic lab=CF0}
C {lab_pin.sym} 480 -400 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -460 0 0 {name=l28 sig_type=std_logic lab=CFT0}
C {lab_pin.sym} 420 -460 0 1 {name=l29 sig_type=std_logic lab=CFTB0}
C {lab_pin.sym} 380 -340 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -340 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {tgate.sym} 700 -400 0 0 {name=xcft1 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 620 -400 0 0 {name=l32 sig_type=std_logic lab=CF1}
C {lab_pin.sym} 780 -400 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 -460 0 0 {name=l34 sig_type=std_logic lab=CFT1}
C {lab_pin.sym} 720 -460 0 1 {name=l35 sig_type=std_logic lab=CFTB1}
C {lab_pin.sym} 680 -340 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -340 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {tgate.sym} 1000 -400 0 0 {name=xcft2 cell=qd_tgate_wn4_wp8_l0p13_f2_rings0}
C {lab_pin.sym} 920 -400 0 0 {name=l38 sig_type=std_logic lab=CF2}
C {lab_pin.sym} 1080 -400 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 -460 0 0 {name=l40 sig_type=std_logic lab=CFT2}
C {lab_pin.sym} 1020 -460 0 1 {name=l41 sig_type=std_logic lab=CFTB2}
C {lab_pin.sym} 980 -340 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -340 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {tgate.sym} 400 -700 0 0 {name=xreset cell=qd_tgate_wn8_wp16_l0p13_f4_rings0}
C {lab_pin.sym} 320 -700 0 0 {name=l44 sig_type=std_logic lab=RX}
C {lab_pin.sym} 480 -700 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -760 0 0 {name=l46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 -760 0 1 {name=l47 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 380 -640 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -640 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {tgate.sym} -600 -400 0 0 {name=xmuxvref cell=qd_tgate_wn8_wp16_l0p13_f4_rings0}
C {lab_pin.sym} -680 -400 0 0 {name=l50 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -520 -400 0 1 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} -620 -460 0 0 {name=l52 sig_type=std_logic lab=ENV}
C {lab_pin.sym} -580 -460 0 1 {name=l53 sig_type=std_logic lab=ENVB}
C {lab_pin.sym} -620 -340 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -340 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {tgate.sym} -600 -200 0 0 {name=xmuxrxl cell=qd_tgate_wn8_wp16_l0p13_f4_rings0}
C {lab_pin.sym} -680 -200 0 0 {name=l56 sig_type=std_logic lab=RXL}
C {lab_pin.sym} -520 -200 0 1 {name=l57 sig_type=std_logic lab=INP}
C {lab_pin.sym} -620 -260 0 0 {name=l58 sig_type=std_logic lab=ENL}
C {lab_pin.sym} -580 -260 0 1 {name=l59 sig_type=std_logic lab=ENLB}
C {lab_pin.sym} -620 -140 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -140 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {tgate.sym} -600 0 0 0 {name=xmuxrxr cell=qd_tgate_wn8_wp16_l0p13_f4_rings0}
C {lab_pin.sym} -680 0 0 0 {name=l62 sig_type=std_logic lab=RXR}
C {lab_pin.sym} -520 0 0 1 {name=l63 sig_type=std_logic lab=INP}
C {lab_pin.sym} -620 -60 0 0 {name=l64 sig_type=std_logic lab=ENR}
C {lab_pin.sym} -580 -60 0 1 {name=l65 sig_type=std_logic lab=ENRB}
C {lab_pin.sym} -620 60 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 60 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {qd_inv.sym} -600 400 0 0 {name=xinvrstb}
C {lab_pin.sym} -700 400 0 0 {name=l68 sig_type=std_logic lab=RST}
C {lab_pin.sym} -500 400 0 1 {name=l69 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -640 440 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 440 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {qd_inv.sym} -300 400 0 0 {name=xinvsel1b}
C {lab_pin.sym} -400 400 0 0 {name=l72 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -200 400 0 1 {name=l73 sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} -340 440 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 440 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 0 400 0 0 {name=xinvsel0b}
C {lab_pin.sym} -100 400 0 0 {name=l76 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 100 400 0 1 {name=l77 sig_type=std_logic lab=SEL0B}
C {lab_pin.sym} -40 440 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 440 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 300 400 0 0 {name=xinvenlb}
C {lab_pin.sym} 200 400 0 0 {name=l80 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 400 400 0 1 {name=l81 sig_type=std_logic lab=ENLB}
C {lab_pin.sym} 260 440 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 440 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 600 400 0 0 {name=xinvenrb}
C {lab_pin.sym} 500 400 0 0 {name=l84 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 700 400 0 1 {name=l85 sig_type=std_logic lab=ENRB}
C {lab_pin.sym} 560 440 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 440 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 900 400 0 0 {name=xinvenvb}
C {lab_pin.sym} 800 400 0 0 {name=l88 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1000 400 0 1 {name=l89 sig_type=std_logic lab=ENVB}
C {lab_pin.sym} 860 440 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 440 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 1200 400 0 0 {name=xinvcftb0}
C {lab_pin.sym} 1100 400 0 0 {name=l92 sig_type=std_logic lab=CFT0}
C {lab_pin.sym} 1300 400 0 1 {name=l93 sig_type=std_logic lab=CFTB0}
C {lab_pin.sym} 1160 440 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 440 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 1500 400 0 0 {name=xinvcftb1}
C {lab_pin.sym} 1400 400 0 0 {name=l96 sig_type=std_logic lab=CFT1}
C {lab_pin.sym} 1600 400 0 1 {name=l97 sig_type=std_logic lab=CFTB1}
C {lab_pin.sym} 1460 440 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 440 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {qd_inv.sym} 1800 400 0 0 {name=xinvcftb2}
C {lab_pin.sym} 1700 400 0 0 {name=l100 sig_type=std_logic lab=CFT2}
C {lab_pin.sym} 1900 400 0 1 {name=l101 sig_type=std_logic lab=CFTB2}
C {lab_pin.sym} 1760 440 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 440 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {qd_nor3.sym} -600 700 0 0 {name=xdecl}
C {lab_pin.sym} -700 680 0 0 {name=l104 sig_type=std_logic lab=RST}
C {lab_pin.sym} -700 700 0 0 {name=l105 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -700 720 0 0 {name=l106 sig_type=std_logic lab=SEL0B}
C {lab_pin.sym} -500 680 0 1 {name=l107 sig_type=std_logic lab=ENL}
C {lab_pin.sym} -640 760 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 760 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {qd_nor3.sym} -300 700 0 0 {name=xdecr}
C {lab_pin.sym} -400 680 0 0 {name=l110 sig_type=std_logic lab=RST}
C {lab_pin.sym} -400 700 0 0 {name=l111 sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} -400 720 0 0 {name=l112 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -200 680 0 1 {name=l113 sig_type=std_logic lab=ENR}
C {lab_pin.sym} -340 760 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 760 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {qd_nor2.sym} 0 700 0 0 {name=xdecv}
C {lab_pin.sym} -100 690 0 0 {name=l116 sig_type=std_logic lab=ENL}
C {lab_pin.sym} -100 710 0 0 {name=l117 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 100 690 0 1 {name=l118 sig_type=std_logic lab=ENV}
C {lab_pin.sym} -40 750 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 750 0 0 {name=l120 sig_type=std_logic lab=VSS}
