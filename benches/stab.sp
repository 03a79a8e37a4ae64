quasi-diff rx_channel closed-loop peaking on one panel line
.include panel.sp
.param vref=0.65
.param ibias_scale=1
.param reset_closed=1

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference with the drive, and a quiet copy
Vref vref 0 dc {vref} ac 1
Vquiet quiet 0 {vref}

* panel, its other ends at ac ground
Vtx tx 0 0
Vce ce 0 0
xline rx tx ce quiet quiet 0 panel_line

* loop closed for dc only while the reset is open
Lloop out rx 1G

* shield of the capacitor arrays
Cshield out 0 0.5p

* mux on vref, cft 4, ofs 8
Vrst rst 0 {vdd*reset_closed}
Xdut vdd 0 ibias vref rx quiet quiet out 0 rst 0 0 high 0 0 0 high 0 0 rx_channel

.control
set num_threads=1
optran 1 1 1 0 0 0

* reset closed
ac dec 100 1 1g
let response = db(v(out)/v(vref))
meas ac reset_low find response at=1
meas ac reset_high max response
let reset_peaking_db = reset_high - reset_low
print reset_peaking_db

* reset open
alterparam reset_closed=0
reset
op
let out_vref_mv = 1000*(v(out) - v(vref))
print out_vref_mv
if abs(out_vref_mv) gt 20
  echo Error: OUT is $&out_vref_mv mV from VREF with the reset open
  quit 1
end

* the 1 GH inductor resonates with the panel near 1 Hz, so the band starts
* three decades above it, where the feedback is CF alone
ac dec 100 1k 1g
let response = db(v(out)/v(vref))
meas ac integrate_mid find response at=10k
meas ac integrate_high max response
let integrate_peaking_db = integrate_high - integrate_mid
print integrate_peaking_db
.endc

.end
