* stand-in transmission gates for tests/benches.test, ideal elements only

* 2 kOhm whatever the drive
.subckt qd_tgate_wn1_wp1_l1_f1 A B EN ENB VDD VSS
R1 A B 2k
.ends

* 4 kOhm with EN at VDD, ENB at VSS and VDD at 1.2 V above VSS; any other
* drive changes the figure
.subckt qd_tgate_wn2_wp1_l1_f1 A B EN ENB VDD VSS
B1 A B i=(v(EN)-v(ENB))/1.2*(v(VDD)-v(VSS))/1.2*(v(A)-v(B))/4k
.ends

* 10 kOhm times V(A), so 6 kOhm with A at 0.6 V
.subckt qd_tgate_wn3_wp1_l1_f1 A B EN ENB VDD VSS
B1 A B i=(v(A)-v(B))/(10k*v(A))
.ends
