quasi-diff rx_channel operating point
.param vref=0.65
.param ibias_scale=1

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference
Vref vref 0 {vref}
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

op
let iq_ua = -1e6*(i(vdd) + i(vibias))
print iq_ua

* tail current as the sum of the pair's drain currents; device probes
* name schematic devices, which an extracted netlist renumbers
let pair_left = @n.xdut.xamp.xpair.xm1.nsg13_lv_nmos[ids]
let pair_right = @n.xdut.xamp.xpair.xm2.nsg13_lv_nmos[ids]

let tail_err_pct = abs(100*((pair_left + pair_right)/(-9*i(vibias)) - 1))
print tail_err_pct
.endc

.end
