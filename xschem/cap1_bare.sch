v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=BOT0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w='W*1u' l='L*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOT0}
