quasi-diff rx_channel offset trim
.param vref=0.65
.param ibias_scale=1
.param ofs=8

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference
Vref vref 0 {vref}
Vquiet quiet 0 {vref}

* trim code
Vofs3 ofs3 0 {vdd*(floor(ofs/8) - 2*floor(ofs/16))}
Vofs2 ofs2 0 {vdd*(floor(ofs/4) - 2*floor(ofs/8))}
Vofs1 ofs1 0 {vdd*(floor(ofs/2) - 2*floor(ofs/4))}
Vofs0 ofs0 0 {vdd*(ofs - 2*floor(ofs/2))}

* shield of the capacitor arrays
Cshield out 0 0.5p

* reset closed, cft 4
Xdut vdd 0 ibias vref rx quiet quiet out 0 high 0 0 ofs3 ofs2 ofs1 ofs0 high 0 0 rx_channel

.control
set num_threads=1
optran 1 1 1 0 0 0

* trim search; the code pulls current from the load's diode side, so the
* offset falls as the code rises, as the search needs
set trim_param = ofs
set trim_bits = 4
set trim_analysis = ( op )
set trim_error = "v(out) - v(vref)"
source $ROOT/cal/trim.ngspice

* in reset the slice is a follower, so OUT - VREF is the input offset and
* the step of OUT - VREF between the neighbours of the kept code is the lsb
let untrimmed_mv = 1000*abs(trim_centre_error)
let trimmed_mv = 1000*abs(trim_error)
let code = trim_code
let lsb_mv = 1000*abs(trim_step)
print untrimmed_mv trimmed_mv code lsb_mv

* the same offsets with their sign, which tells a code below 8 from one above
let untrimmed_signed_mv = 1000*trim_centre_error
let trimmed_signed_mv = 1000*trim_error
print untrimmed_signed_mv trimmed_signed_mv
.endc

.end
