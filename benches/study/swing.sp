quasi-diff rx_amp output swing
.param vref=0.65

* supplies and bias
Vdd vdd 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={1u*(temper + 273.15)/300.15}

* open loop, inverting input at vref, ofs 8, miller trim at mid code, reset open
Vinn inn 0 {vref}
Vinp inp 0 {vref}
Xamp vdd 0 ibias inp inn out 0 vdd vdd 0 0 0 vdd 0 0 0 vdd vdd rx_amp
Cload out 0 2p

.control
set num_threads=1

* the swing is the range of OUT over which the gain stays above half its
* peak; the sweep is written out because control lines read no .param
dc Vinp 0.645 0.655 2u
let gain = deriv(v(out))
let gain_peak = vecmax(gain)
let swing_low_v = 10
let swing_high_v = 0
let index = 0
dowhile index < length(gain)
  if gain[index] gt 0.5*gain_peak
    if v(out)[index] lt swing_low_v
      let swing_low_v = v(out)[index]
    end
    if v(out)[index] gt swing_high_v
      let swing_high_v = v(out)[index]
    end
  end
  let index = index + 1
end
print gain_peak swing_low_v swing_high_v
.endc

.end
