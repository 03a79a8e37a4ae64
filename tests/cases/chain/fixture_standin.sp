* behavioural rx_channel for the calibration fixture of tests/chain.test,
* ideal elements only. CF is standin_cf with binary units of standin_cf_unit
* switched in by CFT. Each unit is a fixed capacitor whose far plate follows
* OUT when its bit is set and RX otherwise, because the voltage-controlled
* capacitor of tests/cases/trim_standin.sp stalls a transient with the reset
* open. For the same reason the amplifier has a pole at 1 kHz and a
* gain-bandwidth of 100 MHz.

.subckt rx_channel VDD VSS IBIAS VREF RX RXL RXR OUT TXB RST SEL1 SEL0 OFS3 OFS2 OFS1 OFS0 CFT2 CFT1 CFT0
Eamp drive VSS VREF RX 1e5
Ramp drive OUT 1meg
Camp OUT VSS 159p
Cf RX OUT {standin_cf}
Cf0 RX f0 {standin_cf_unit}
Cf1 RX f1 {2*standin_cf_unit}
Cf2 RX f2 {4*standin_cf_unit}
Bf0 f0 VSS V = v(RX,VSS) + (v(OUT,VSS) - v(RX,VSS))*u(v(CFT0,VSS) - v(VDD,VSS)/2)
Bf1 f1 VSS V = v(RX,VSS) + (v(OUT,VSS) - v(RX,VSS))*u(v(CFT1,VSS) - v(VDD,VSS)/2)
Bf2 f2 VSS V = v(RX,VSS) + (v(OUT,VSS) - v(RX,VSS))*u(v(CFT2,VSS) - v(VDD,VSS)/2)
Rbias IBIAS VSS 100k
.ends
