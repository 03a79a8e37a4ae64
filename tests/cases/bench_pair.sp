* stand-in pairs for tests/benches.test, ideal elements only
* each side is a 50 uS transconductor from its gate to TAIL, and device B's
* gate sits a fixed offset below INN, so the drains balance at
* V(INN) - V(INP) = offset

* offset +0.25 mV
.subckt qd_pair_n_w1_l1_f4_abba_rows1_d1_dr0 INP INN DP DN TAIL BULK
Voffset INN gate 0.25m
GA DP TAIL INP TAIL 50u
GB DN TAIL gate TAIL 50u
.ends

* offset -0.25 mV
.subckt qd_pair_n_w2_l1_f4_abba_rows1_d1_dr0 INP INN DP DN TAIL BULK
Voffset INN gate -0.25m
GA DP TAIL INP TAIL 50u
GB DN TAIL gate TAIL 50u
.ends

* offset +0.04 mV, current flows from TAIL into the drains
.subckt qd_pair_p_w1_l1_f4_abba_rows1_d1_dr0 INP INN DP DN TAIL BULK
Voffset INN gate 0.04m
GA TAIL DP TAIL INP 50u
GB TAIL DN TAIL gate 50u
.ends
