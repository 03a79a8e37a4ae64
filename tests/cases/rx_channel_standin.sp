* stand-in rx_channel and rx_amp for trying the slice benches, ideal elements
* except the bias mirror and the input pair, which are kit devices so that
* the device probes of the dc bench can be tried on them

.subckt standin_pair INP INN DP DN TAIL BULK
XM1 DP INP TAIL BULK sg13_lv_nmos w=16u l=10u
XM2 DN INN TAIL BULK sg13_lv_nmos w=16u l=10u
.ends

* 72 dB, 6 MHz with a second pole at 15 MHz; the offset in V is 2.7 mV less
* 0.45 mV per OFS code above 8
.subckt rx_amp VDD VSS IBIAS INP INN OUT RST RSTB OFS3 OFS2 OFS1 OFS0
XMbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=10u
XMtail tail IBIAS VSS VSS sg13_lv_nmos w=2u l=10u m=9
xpair INP INN dp dn tail VSS standin_pair
Rp VDD dp 40k
Rn VDD dn 40k
Bsecond VDD VSS I=19u

Bcode code VSS V=8*u(v(OFS3,VSS)-v(VDD,VSS)/2) + 4*u(v(OFS2,VSS)-v(VDD,VSS)/2)
+ + 2*u(v(OFS1,VSS)-v(VDD,VSS)/2) + u(v(OFS0,VSS)-v(VDD,VSS)/2)
Bmid mid VSS V=v(VDD,VSS)/2
Bfirst VSS first I=40u*(v(INP,VSS) - v(INN,VSS) + 2.7m - 0.45m*(v(code,VSS) - 8))
Rfirst first mid 100Meg
Cfirst first mid 1.06p
Bpole pole_in VSS V=v(first,VSS)
Rpole pole_in pole 1k
Cpole pole VSS 10.6p
Bout drive VSS V=max(min(v(pole,VSS), v(VDD,VSS) - 0.05), 0.05)
Rout drive OUT 200
.ends

.subckt rx_channel VDD VSS IBIAS VREF RX RXL RXR OUT TXB RST SEL1 SEL0 OFS3 OFS2 OFS1 OFS0 CFT2 CFT1 CFT0
Brstb rstb VSS V=v(VDD,VSS)*(1 - u(v(RST,VSS)-v(VDD,VSS)/2))

Bon_vref on_vref VSS V=u(v(RST,VSS)-v(VDD,VSS)/2) + (1 - u(v(RST,VSS)-v(VDD,VSS)/2))
+ *(1 - abs(u(v(SEL1,VSS)-v(VDD,VSS)/2) - u(v(SEL0,VSS)-v(VDD,VSS)/2)))
Bon_rxl on_rxl VSS V=(1 - u(v(RST,VSS)-v(VDD,VSS)/2))*(1 - u(v(SEL1,VSS)-v(VDD,VSS)/2))*u(v(SEL0,VSS)-v(VDD,VSS)/2)
Bon_rxr on_rxr VSS V=(1 - u(v(RST,VSS)-v(VDD,VSS)/2))*u(v(SEL1,VSS)-v(VDD,VSS)/2)*(1 - u(v(SEL0,VSS)-v(VDD,VSS)/2))
Bvref inp VREF I=v(inp,VREF)*(1p + v(on_vref,VSS)/1k)
Brxl inp RXL I=v(inp,RXL)*(1p + v(on_rxl,VSS)/1k)
Brxr inp RXR I=v(inp,RXR)*(1p + v(on_rxr,VSS)/1k)

xamp VDD VSS IBIAS inp RX OUT RST rstb OFS3 OFS2 OFS1 OFS0 rx_amp

Cfixed RX OUT 2.1p
C2 RX trim2 0.32p
C1 RX trim1 0.16p
C0 RX trim0 0.08p
B2 trim2 OUT I=v(trim2,OUT)*(1p + u(v(CFT2,VSS)-v(VDD,VSS)/2)/1k)
B1 trim1 OUT I=v(trim1,OUT)*(1p + u(v(CFT1,VSS)-v(VDD,VSS)/2)/1k)
B0 trim0 OUT I=v(trim0,OUT)*(1p + u(v(CFT0,VSS)-v(VDD,VSS)/2)/1k)
Breset RX OUT I=v(RX,OUT)*(1p + u(v(RST,VSS)-v(VDD,VSS)/2)/1k)
Ccancel RX TXB 0.6p
.ends
