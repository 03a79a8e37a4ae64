quasi-diff rx_channel open-loop gain
.param vref=0.65
.param ibias_scale=1

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference with the drive, and a quiet copy
Vref vref 0 dc {vref} ac 1
Vquiet quiet 0 {vref}

* loop closed for dc only
Lloop out rx 1G
Cloop rx quiet 1
Cload out 0 2p

* shield of the capacitor arrays
Cshield out 0 0.5p

* reset open, mux on vref, cft 4, ofs 8
Xdut vdd 0 ibias vref rx quiet quiet out 0 0 0 0 high 0 0 0 high 0 0 rx_channel

.control
set num_threads=1
optran 1 1 1 0 0 0

ac dec 100 1 1g
let gain = db(v(out)/v(vref))
* phase unwrapped from 1 Hz on
let phase = 180/pi*cph(v(out)/v(vref))
meas ac gain_db find gain at=1
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase when gain=0 fall=1
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz
print pm_deg

* gain-bandwidth of the dominant pole, read at 100 kHz, below the lift that
* the nulling resistor's zero gives the crossing
meas ac gain_100k find gain at=100k
let gbw_mhz = 0.1*10^(gain_100k/20)
print gbw_mhz
.endc

.end
