quasi-diff rx_channel mux on-resistance
.param vref=0.65
.param ibias_scale=1
.param sel=0

* supplies and bias
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vibias ibias_supply 0 {vdd}
Bibias ibias_supply ibias I={ibias_scale*1u*(temper + 273.15)/300.15}

* every mux input at vref
Vref vref 0 {vref}
Vleft left 0 {vref}
Vright right 0 {vref}
Vquiet quiet 0 {vref}

* loop closed for dc only
Lloop out rx 1G
Cloop rx quiet 1

* shield of the capacitor arrays
Cshield out 0 0.5p

* reset open, cft 4, ofs 8
Vsel1 sel1 0 {vdd*floor(sel/2)}
Vsel0 sel0 0 {vdd*(sel - 2*floor(sel/2))}
Xdut vdd 0 ibias vref rx left right out 0 0 sel1 sel0 high 0 0 0 high 0 0 rx_channel

* into the amplifier's positive input, reached by its hierarchical name
Iprobe 0 probe 10u
Vsense probe xdut.inp 0

.control
set num_threads=1
optran 1 1 1 0 0 0

op
echo path vref
let ron_kohm = 1e-3*(v(probe) - v(vref))/@iprobe[dc]
print ron_kohm

alterparam sel=1
reset
op
echo path rxl
let ron_kohm = 1e-3*(v(probe) - v(left))/@iprobe[dc]
print ron_kohm

alterparam sel=2
reset
op
echo path rxr
let ron_kohm = 1e-3*(v(probe) - v(right))/@iprobe[dc]
print ron_kohm
.endc

.end
