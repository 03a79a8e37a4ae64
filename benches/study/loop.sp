quasi-diff rx_amp loop gain on one panel line
.include ../panel.sp
.param vref=0.65
.param ibias_scale=1
.param cf=2.66p
.param cc=0.6p
.param reset_closed=0

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference
Vref vref 0 {vref}
Vquiet quiet 0 {vref}

* panel, its other ends at ac ground
Vtx tx 0 0
Vce ce 0 0
Vtxb txb 0 0
xline rx tx ce quiet quiet 0 panel_line

* feedback network, the reset switch as a resistor
Cf rx out {cf}
Ccancel rx txb {cc}
Rswitch out rx {reset_closed ? 1k : 1e15}
Lloop out rx 1G

* loop broken at the inverting input
Lbreak rx inn 1G
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

* ofs 8, miller trim at mid code 4
Vrst rst 0 {vdd*reset_closed}
Vrstb rstb 0 {vdd*(1 - reset_closed)}
Xamp vdd 0 ibias vref inn out rst rstb high 0 0 0 high 0 0 0 high high rx_amp

.control
set num_threads=1
optran 1 1 1 0 0 0

* integrate phase, from three decades above the resonance of Lloop with the panel
ac dec 100 1k 1g
let loop_gain = -v(rx)/v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac integrate_crossover when loop_db=0 fall=1
meas ac integrate_phase find loop_phase when loop_db=0 fall=1
let integrate_crossover_mhz = integrate_crossover/1e6
let integrate_pm_deg = 180 + integrate_phase
print integrate_crossover_mhz integrate_pm_deg

* reset phase
alterparam reset_closed=1
reset
ac dec 100 1k 1g
let loop_gain = -v(rx)/v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac reset_crossover when loop_db=0 fall=1
meas ac reset_phase find loop_phase when loop_db=0 fall=1
let reset_crossover_mhz = reset_crossover/1e6
let reset_pm_deg = 180 + reset_phase
print reset_crossover_mhz reset_pm_deg
.endc

.end
