quasi-diff rx_channel closed-loop time constant on one panel line
.include ../panel.sp
.param vref=0.65
.param ibias_scale=1
.param cft=4
.param cf_unit=122.2f
.param cf={(18 + cft)*cf_unit}
.param cc=0.6p
.param t_open=1u
.param t_edge=1.05u
.param t_stop=11u

.csparam t_edge={t_edge}
.csparam t_stop={t_stop}
.csparam beta={cf/(cf + panel_cp + panel_cd + panel_cm + cc + 2*panel_cx)}

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* reference
Vref vref 0 {vref}
Vquiet quiet 0 {vref}

* tx step on the panel, txb held so that no baseline is cancelled
Vtx tx 0 pwl(0 0 {t_edge} 0 {t_edge + 10n} {vdd})
Vce ce 0 0
xline rx tx ce quiet quiet 0 panel_line

* cf trim code
Vcft2 cft2 0 {vdd*(floor(cft/4) - 2*floor(cft/8))}
Vcft1 cft1 0 {vdd*(floor(cft/2) - 2*floor(cft/4))}
Vcft0 cft0 0 {vdd*(cft - 2*floor(cft/2))}

* reset opened just before the edge, mux on vref, ofs 8
Vrst rst 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 1n} 0)
Xdut vdd 0 ibias vref rx quiet quiet out 0 rst 0 0 high 0 0 0 cft2 cft1 cft0 rx_channel

* shield of the capacitor arrays
Cshield out 0 0.5p

.control
set num_threads=1
optran 1 1 1 0 0 0

* time counted from the middle of the edge, by which a ramp delays a
* single pole's response
tran 0.5n $&t_stop 0 1n
meas tran out_start find v(out) at=$&t_edge
let out_final = v(out)[length(v(out)) - 1]
let out_target = out_start + 0.632*(out_final - out_start)
meas tran t_cross when v(out)=$&out_target cross=1 from=$&t_edge
let tau_ns = 1e9*(t_cross - t_edge - 5n)
print tau_ns beta

if t_stop - t_edge lt 10e-9*tau_ns
  echo Error: the run ends before 10 tau after the edge
  quit 1
end
.endc

.end
