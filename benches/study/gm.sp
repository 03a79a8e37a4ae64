quasi-diff rx_channel pair gm against ibias
.param vref=0.65
.param ibias_scale=1
.param gm_target_us=0
.csparam gm_target_us={gm_target_us}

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
let gm1_us = 1e6*@n.xdut.xamp.xpair.xm1.nsg13_lv_nmos[gm]
print gm1_us

* ibias scale that brings gm1 to the target; gm1 grows slower than the
* current, so scaling by the gm ratio converges from either side. Each op
* opens a new plot, so the loop state is kept in variables
if gm_target_us gt 0
  set scale = 1
  repeat 12
    let next = $scale*gm_target_us/gm1_us
    set scale = "$&next"
    alterparam ibias_scale = $scale
    reset
    op
    let gm1_us = 1e6*@n.xdut.xamp.xpair.xm1.nsg13_lv_nmos[gm]
  end
  let gm_scale = $scale
  let gm_residual_pct = 100*(gm1_us/gm_target_us - 1)
  let gm1_referenced_us = gm1_us
  print gm_scale gm1_referenced_us gm_residual_pct
end
.endc

.end
