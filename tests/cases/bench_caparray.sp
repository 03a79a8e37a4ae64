* stand-in capacitor arrays for tests/benches.test, ideal elements only
* each group is one capacitor from TOP to its bottom net; the capacitors to
* VSS must not show in any figure

* weights 4 2: BOT0 2 % high against BOT1
.subckt qd_caparray_w4_l4_k4x2_ring1_tn_bw TOP BOT0 BOT1 VSS
C0 TOP BOT0 408f
C1 TOP BOT1 200f
CT TOP VSS 50f
CB BOT0 VSS 30f
.ends

* weights 2 4: BOT1 2 % low against BOT0
.subckt qd_caparray_w4_l4_k2x4_ring1_tn_bw TOP BOT0 BOT1 VSS
C0 TOP BOT0 200f
C1 TOP BOT1 392f
CT TOP VSS 50f
.ends

* weights 2 2: a tie, so BOT0 is the reference and BOT1 is 2.5 % high
.subckt qd_caparray_w4_l4_k2x2_ring1_tn_bw TOP BOT0 BOT1 VSS
C0 TOP BOT0 200f
C1 TOP BOT1 205f
.ends

* one group of 6 units
.subckt qd_caparray_w4_l4_k6_ring1_tn_bw TOP BOT0 VSS
C0 TOP BOT0 600f
CT TOP VSS 50f
.ends
