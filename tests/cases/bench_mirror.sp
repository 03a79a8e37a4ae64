* stand-in mirrors for tests/benches.test, ideal elements only
* V(IN) is I*500k above RAIL for n and below it for p; each output carries
* a fixed multiple of the input current plus what a resistor to RAIL adds
* when the drain sits at V(IN)

* OUT1 1.005 (0.5 %), OUT2 2.04 (2.0 %)
.subckt qd_mirror_n_w1_l1_f2_r1x2_rows4_d1_dr0 IN OUT1 OUT2 RAIL BULK
Vsense IN diode 0
Rdiode diode RAIL 500k
F1 OUT1 RAIL Vsense 1
R1 OUT1 RAIL 100meg
F2 OUT2 RAIL Vsense 2
R2 OUT2 RAIL 12.5meg
.ends

* OUT1 0.98 (2.0 %), OUT2 1.99 (0.5 %)
.subckt qd_mirror_n_w2_l1_f2_r1x2_rows4_d1_dr0 IN OUT1 OUT2 RAIL BULK
Vsense IN diode 0
Rdiode diode RAIL 500k
F1 OUT1 RAIL Vsense 0.96
R1 OUT1 RAIL 25meg
F2 OUT2 RAIL Vsense 1.98
R2 OUT2 RAIL 50meg
.ends

* OUT1 1.01 (1.0 %), OUT2 1.97 (1.5 %), current flows out of the outputs
.subckt qd_mirror_p_w1_l1_f2_r1x2_rows4_d1_dr0 IN OUT1 OUT2 RAIL BULK
Vsense RAIL diode 0
Rdiode diode IN 500k
F1 RAIL OUT1 Vsense 1
R1 RAIL OUT1 50meg
F2 RAIL OUT2 Vsense 1.95
R2 RAIL OUT2 25meg
.ends

* IN has no DC path, so op fails
.subckt qd_mirror_n_w3_l1_f2_r1x2_rows4_d1_dr0 IN OUT1 OUT2 RAIL BULK
Vsense IN diode 0
Cdiode diode RAIL 1p
F1 OUT1 RAIL Vsense 1
F2 OUT2 RAIL Vsense 2
.ends
