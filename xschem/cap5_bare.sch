v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=BOT0}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=BOT1}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=BOT2}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=BOT3}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=BOT4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOT0}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=BOT3}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C4 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=BOT4}
