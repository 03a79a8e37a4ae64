* behavioural rx_channel for tests/trim.test, ideal elements only. A deck
* sets standin_offset (V(OUT) - V(VREF) in reset at OFS code 8),
* standin_lsb (V per OFS code), standin_msb (the weight that OFS3 adds, 8
* when the trim is binary), standin_cf (F at CFT code 0) and standin_cf_unit
* (F per CFT code).

.subckt rx_channel VDD VSS IBIAS VREF RX RXL RXR OUT TXB RST SEL1 SEL0 OFS3 OFS2 OFS1 OFS0 CFT2 CFT1 CFT0

* pins read at half the supply
Bofs ofs_code VSS V = {standin_msb}*u(v(OFS3,VSS) - v(VDD,VSS)/2) + 4*u(v(OFS2,VSS) - v(VDD,VSS)/2)
+ + 2*u(v(OFS1,VSS) - v(VDD,VSS)/2) + u(v(OFS0,VSS) - v(VDD,VSS)/2)
Bcft cft_code VSS V = 4*u(v(CFT2,VSS) - v(VDD,VSS)/2) + 2*u(v(CFT1,VSS) - v(VDD,VSS)/2) + u(v(CFT0,VSS) - v(VDD,VSS)/2)
Breset closed VSS V = u(v(RST,VSS) - v(VDD,VSS)/2)

* follower with the trimmed offset in reset, ideal charge amplifier otherwise
Bamp OUT VSS V = v(VREF,VSS) + v(closed,VSS)*({standin_offset} - {standin_lsb}*(v(ofs_code,VSS) - {standin_msb}))
+ + (1 - v(closed,VSS))*1e9*(v(VREF,VSS) - v(RX,VSS))
Sreset OUT RX closed VSS reset_switch
Cf RX OUT C = '{standin_cf} + {standin_cf_unit}*v(cft_code,VSS)'

Rbias IBIAS VSS 100k
.model reset_switch sw vt=0.5 ron=1 roff=1e15
.ends
