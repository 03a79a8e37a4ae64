* fourteen slices on the reference panel, with the calibration fixture
.include panel.sp
.param vref=0.65
.param ibias_scale=1
.param cft=4
.param ofs=8
.param subframe=1

* scan timing, one set for every corner: reset, integration T, and the
* non-overlap from the reset opening to the mux and from the mux to the tx edge
.param t_reset=1.5u t_int=2.6u t_nov=20n

* step control: samples are breakpoints of the decks' marker sources, and
* steps are limited to t_max between them (report "Fourteen-slice chain
* study"). reltol is set in the control sections, from this parameter, for
* the study of the step control.
.param t_max=100n
.param reltol=1e-3
.csparam reltol={reltol}
.options klu

* 100 GOhm from every node to ground, about 6.5 pA at VREF. Without a shunt
* the operating point of the fifteen slices failed in gmin and source stepping
* at some corners and IBIAS scales (report "Fourteen-slice chain study"), and
* with 1 TOhm it failed again under KLU at tt and ss_cold once the capacitor
* arrays took 8.79 um units, while the default solver converged. Moving an
* output by about 3 uV, 100 GOhm converged at every corner and scale
.options rshunt=1e11

* every line and output starts at VREF, where reset holds them; without this
* guess the operating point failed at the tt_wcs crossing
.nodeset v(rx1)={vref} v(rx2)={vref} v(rx3)={vref} v(rx4)={vref} v(rx5)={vref}
+ v(rx6)={vref} v(rx7)={vref} v(rx8)={vref} v(rx9)={vref} v(rx10)={vref}
+ v(rx11)={vref} v(rx12)={vref} v(rx13)={vref} v(rx14)={vref}
.nodeset v(out1)={vref} v(out2)={vref} v(out3)={vref} v(out4)={vref} v(out5)={vref}
+ v(out6)={vref} v(out7)={vref} v(out8)={vref} v(out9)={vref} v(out10)={vref}
+ v(out11)={vref} v(out12)={vref} v(out13)={vref} v(out14)={vref}
.nodeset v(cal_rx)={vref} v(cal_out)={vref}

* a cycle is the reset, the two non-overlaps, the window of windows times T
* during which the reset stays open, and one more non-overlap from the last
* sample to the reset closing
.param t_open={windows*t_int}
.param t_edge={t_reset + 2*t_nov}
.param period={t_reset + 3*t_nov + t_open}

* supplies, and the bias reference of the calibration fixture
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vibias ibias_supply 0 {vdd}
Bibiascal ibias_supply ibiascal I={ibias_scale*1u*(temper + 273.15)/300.15}

* trim codes, the same for every slice
Vofs3 ofs3 0 {vdd*(floor(ofs/8) - 2*floor(ofs/16))}
Vofs2 ofs2 0 {vdd*(floor(ofs/4) - 2*floor(ofs/8))}
Vofs1 ofs1 0 {vdd*(floor(ofs/2) - 2*floor(ofs/4))}
Vofs0 ofs0 0 {vdd*(ofs - 2*floor(ofs/2))}
Vcft2 cft2 0 {vdd*(floor(cft/4) - 2*floor(cft/8))}
Vcft1 cft1 0 {vdd*(floor(cft/2) - 2*floor(cft/4))}
Vcft0 cft0 0 {vdd*(cft - 2*floor(cft/2))}

* scan control: RST high for t_reset, the mux gate from t_nov after the
* reset opening until the reset closes again, TXB the antiphase of TX
Vrst rst 0 pulse({vdd} 0 {t_reset} 1n 1n {period - t_reset - 1n} {period})
Vgate gate 0 pulse(0 {vdd} {t_reset + t_nov} 1n 1n {period - t_reset - t_nov - 1n} {period})
Etxb txb 0 vdd tx 1

* select codes: the first subframe takes RXL (01) and the second RXR (10);
* channel 1 holds 00 in the first and channel 14 in the second
Eleft sel_left 0 gate 0 {2 - subframe}
Eright sel_right 0 gate 0 {subframe - 1}

* shield of each slice's capacitor arrays, until the extraction holds it
.param shield_load=0.5p

* fourteen slices, each with its own bias reference and shield; RXL of
* channel 1 and RXR of channel 14 are never selected
.subckt chain RX1 RX2 RX3 RX4 RX5 RX6 RX7 RX8 RX9 RX10 RX11 RX12 RX13 RX14
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14
+ VDD VREF IBIAS_SUPPLY TXB RST SEL_LEFT SEL_RIGHT OFS3 OFS2 OFS1 OFS0 CFT2 CFT1 CFT0
Bibias1 ibias_supply ibias1 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias2 ibias_supply ibias2 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias3 ibias_supply ibias3 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias4 ibias_supply ibias4 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias5 ibias_supply ibias5 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias6 ibias_supply ibias6 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias7 ibias_supply ibias7 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias8 ibias_supply ibias8 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias9 ibias_supply ibias9 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias10 ibias_supply ibias10 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias11 ibias_supply ibias11 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias12 ibias_supply ibias12 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias13 ibias_supply ibias13 I={ibias_scale*1u*(temper + 273.15)/300.15}
Bibias14 ibias_supply ibias14 I={ibias_scale*1u*(temper + 273.15)/300.15}
X1 vdd 0 ibias1 vref rx1 vref rx2 out1 txb rst sel_right 0 ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X2 vdd 0 ibias2 vref rx2 rx1 rx3 out2 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X3 vdd 0 ibias3 vref rx3 rx2 rx4 out3 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X4 vdd 0 ibias4 vref rx4 rx3 rx5 out4 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X5 vdd 0 ibias5 vref rx5 rx4 rx6 out5 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X6 vdd 0 ibias6 vref rx6 rx5 rx7 out6 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X7 vdd 0 ibias7 vref rx7 rx6 rx8 out7 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X8 vdd 0 ibias8 vref rx8 rx7 rx9 out8 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X9 vdd 0 ibias9 vref rx9 rx8 rx10 out9 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X10 vdd 0 ibias10 vref rx10 rx9 rx11 out10 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X11 vdd 0 ibias11 vref rx11 rx10 rx12 out11 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X12 vdd 0 ibias12 vref rx12 rx11 rx13 out12 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X13 vdd 0 ibias13 vref rx13 rx12 rx14 out13 txb rst sel_right sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
X14 vdd 0 ibias14 vref rx14 rx13 vref out14 txb rst 0 sel_left ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
Cshield1 out1 0 {shield_load}
Cshield2 out2 0 {shield_load}
Cshield3 out3 0 {shield_load}
Cshield4 out4 0 {shield_load}
Cshield5 out5 0 {shield_load}
Cshield6 out6 0 {shield_load}
Cshield7 out7 0 {shield_load}
Cshield8 out8 0 {shield_load}
Cshield9 out9 0 {shield_load}
Cshield10 out10 0 {shield_load}
Cshield11 out11 0 {shield_load}
Cshield12 out12 0 {shield_load}
Cshield13 out13 0 {shield_load}
Cshield14 out14 0 {shield_load}
.ends

* the chain
xchain rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 rx10 rx11 rx12 rx13 rx14
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
+ vdd vref ibias_supply txb rst sel_left sel_right ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 chain

* calibration fixture, as cal/calibrate.tcl builds it for the CF search: the
* test capacitor from an ac source to RX, a 1 GH dc path across CF, and the
* reset open. It stays so in the transient, because with its reset closed the
* operating point of the chain did not converge at ss_cold.
.param cal_test=0.6p cal_cf_target=2.66p cal_frequency=10k
.csparam cal_gain={cal_test/cal_cf_target}
.csparam cal_frequency={cal_frequency}
Vcaltx cal_tx 0 0 ac 1
Ccaltest cal_tx cal_rx {cal_test}
Lcal cal_out cal_rx 1G
Xcal vdd 0 ibiascal vref cal_rx vref vref cal_out 0 0 0 0 ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel
Cshieldcal cal_out 0 {shield_load}
