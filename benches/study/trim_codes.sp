quasi-diff rx_channel offset at every trim code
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

* reset closed, cft 4, as in the offset bench
Xdut vdd 0 ibias vref rx quiet quiet out 0 high 0 0 ofs3 ofs2 ofs1 ofs0 high 0 0 rx_channel

.control
set num_threads=1
optran 1 1 1 0 0 0

* OUT - VREF at each code; the sample keeps its mismatch across alterparam
setplot const
let codes_error = vector(16)*0
let codes_index = 0
while codes_index lt 16
  alterparam ofs = $&codes_index
  reset
  op
  let const.codes_error[const.codes_index] = 1000*(v(out) - v(vref))
  let const.codes_index = const.codes_index + 1
end

setplot const
let error_0_mv = codes_error[0]
let error_1_mv = codes_error[1]
let error_2_mv = codes_error[2]
let error_3_mv = codes_error[3]
let error_4_mv = codes_error[4]
let error_5_mv = codes_error[5]
let error_6_mv = codes_error[6]
let error_7_mv = codes_error[7]
let error_8_mv = codes_error[8]
let error_9_mv = codes_error[9]
let error_10_mv = codes_error[10]
let error_11_mv = codes_error[11]
let error_12_mv = codes_error[12]
let error_13_mv = codes_error[13]
let error_14_mv = codes_error[14]
let error_15_mv = codes_error[15]
print error_0_mv error_1_mv error_2_mv error_3_mv error_4_mv error_5_mv error_6_mv error_7_mv
print error_8_mv error_9_mv error_10_mv error_11_mv error_12_mv error_13_mv error_14_mv error_15_mv
.endc

.end
