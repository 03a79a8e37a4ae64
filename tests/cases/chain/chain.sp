* stand-in for benches/chain.sp, with the chain's parameters and the
* calibration fixture around the behavioural rx_channel. tests/chain.test
* writes the scan timing to timing.sp and the sources of OUT1 to OUT14, and
* for the touch deck of ROUT1 to ROUT14, the reference chain's outputs, to
* outputs.sp beside this file.
.param vdd=1.2
.param vref=0.65
.param ibias_scale=1
.param cft=4
.param ofs=8
.param subframe=1
.include timing.sp
.param reltol=1e-3
.csparam reltol={reltol}

.param t_open={windows*t_int}
.param t_edge={t_reset + 2*t_nov}
.param period={t_reset + 3*t_nov + t_open}

* a CF of 2.2 pF plus 0.08 pF a code puts the search on code 6
.param standin_offset=0 standin_lsb=1m standin_msb=8 standin_cf=2.2p standin_cf_unit=0.08p
.include fixture_standin.sp

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vibias ibias_supply 0 {vdd}
Bibiascal ibias_supply ibiascal I={ibias_scale*1u*(temper + 273.15)/300.15}

Vofs3 ofs3 0 {vdd*(floor(ofs/8) - 2*floor(ofs/16))}
Vofs2 ofs2 0 {vdd*(floor(ofs/4) - 2*floor(ofs/8))}
Vofs1 ofs1 0 {vdd*(floor(ofs/2) - 2*floor(ofs/4))}
Vofs0 ofs0 0 {vdd*(ofs - 2*floor(ofs/2))}
Vcft2 cft2 0 {vdd*(floor(cft/4) - 2*floor(cft/8))}
Vcft1 cft1 0 {vdd*(floor(cft/2) - 2*floor(cft/4))}
Vcft0 cft0 0 {vdd*(cft - 2*floor(cft/2))}

* calibration fixture
.param cal_test=0.6p cal_cf_target=2.66p cal_frequency=10k
.csparam cal_gain={cal_test/cal_cf_target}
.csparam cal_frequency={cal_frequency}
Vcaltx cal_tx 0 0 ac 1
Ccaltest cal_tx cal_rx {cal_test}
Lcal cal_out cal_rx 1G
Xcal vdd 0 ibiascal vref cal_rx vref vref cal_out 0 0 0 0 ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel

.include outputs.sp

* the chain's ports only, for the touch deck's reference chain, whose outputs
* outputs.sp drives
.subckt chain RX1 RX2 RX3 RX4 RX5 RX6 RX7 RX8 RX9 RX10 RX11 RX12 RX13 RX14
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14
+ VDD VREF IBIAS_SUPPLY TXB RST SEL_LEFT SEL_RIGHT OFS3 OFS2 OFS1 OFS0 CFT2 CFT1 CFT0
Rrx1 RX1 0 1meg
Rrx2 RX2 0 1meg
Rrx3 RX3 0 1meg
Rrx4 RX4 0 1meg
Rrx5 RX5 0 1meg
Rrx6 RX6 0 1meg
Rrx7 RX7 0 1meg
Rrx8 RX8 0 1meg
Rrx9 RX9 0 1meg
Rrx10 RX10 0 1meg
Rrx11 RX11 0 1meg
Rrx12 RX12 0 1meg
Rrx13 RX13 0 1meg
Rrx14 RX14 0 1meg
Rout1 OUT1 0 1meg
Rout2 OUT2 0 1meg
Rout3 OUT3 0 1meg
Rout4 OUT4 0 1meg
Rout5 OUT5 0 1meg
Rout6 OUT6 0 1meg
Rout7 OUT7 0 1meg
Rout8 OUT8 0 1meg
Rout9 OUT9 0 1meg
Rout10 OUT10 0 1meg
Rout11 OUT11 0 1meg
Rout12 OUT12 0 1meg
Rout13 OUT13 0 1meg
Rout14 OUT14 0 1meg
.ends

* the panel's ports only, each with a path to ground
.subckt panel RX1 RX2 RX3 RX4 RX5 RX6 RX7 RX8 RX9 RX10 RX11 RX12 RX13 RX14
+ TXU1 TXU2 TXU3 TXU4 TXU5 TXU6 TXU7 TXU8 TXU9 TXU10 TXU11 TXU12 TXU13 TXU14 TX CE GND
Rrx1 RX1 GND 1meg
Rrx2 RX2 GND 1meg
Rrx3 RX3 GND 1meg
Rrx4 RX4 GND 1meg
Rrx5 RX5 GND 1meg
Rrx6 RX6 GND 1meg
Rrx7 RX7 GND 1meg
Rrx8 RX8 GND 1meg
Rrx9 RX9 GND 1meg
Rrx10 RX10 GND 1meg
Rrx11 RX11 GND 1meg
Rrx12 RX12 GND 1meg
Rrx13 RX13 GND 1meg
Rrx14 RX14 GND 1meg
Rtxu1 TXU1 GND 1meg
Rtxu2 TXU2 GND 1meg
Rtxu3 TXU3 GND 1meg
Rtxu4 TXU4 GND 1meg
Rtxu5 TXU5 GND 1meg
Rtxu6 TXU6 GND 1meg
Rtxu7 TXU7 GND 1meg
Rtxu8 TXU8 GND 1meg
Rtxu9 TXU9 GND 1meg
Rtxu10 TXU10 GND 1meg
Rtxu11 TXU11 GND 1meg
Rtxu12 TXU12 GND 1meg
Rtxu13 TXU13 GND 1meg
Rtxu14 TXU14 GND 1meg
Rtx TX GND 1meg
Rce CE GND 1meg
.ends
