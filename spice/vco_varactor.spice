* vco_varactor AC-coupled PMOS varactor pair
.subckt vco_varactor tankp tankn vcont vblow vbhigh vss

* Each side is split into two halves whose gates sit 0.41 V apart at tt, so their C-V
* steps fall either side of vcont 0.6 V and the tuning slope there is halved.

* coupling capacitors
* w=l=36u: 1.95 pF, four times the largest capacitance of a half varactor
XCPL tankp gatepl cap_cmim w=36u l=36u
XCPH tankp gateph cap_cmim w=36u l=36u
XCNL tankn gatenl cap_cmim w=36u l=36u
XCNH tankn gatenh cap_cmim w=36u l=36u

* varactors, source, drain and well on vcont
* The RF model lumps the gate and well resistance of a multi-finger instance, while the
* extracted layout has one device per finger, so each half is written finger by finger.
* w=4u l=0.4u: Q 17 at vcont 0.6 V, channel loss goes as l squared
* The low half is 30 fingers and the high half 20, because the frequency falls with
* temperature and the trim is taken at 27 C: the reach above the trim, which the low
* half gives and 100 C erodes, needs the larger share.
XMPL vcont gatepl vcont vcont sg13_lv_pmos w=4u l=0.4u ng=1 m=30 rfmode=1
XMPH vcont gateph vcont vcont sg13_lv_pmos w=4u l=0.4u ng=1 m=20 rfmode=1
XMNL vcont gatenl vcont vcont sg13_lv_pmos w=4u l=0.4u ng=1 m=30 rfmode=1
XMNH vcont gatenh vcont vcont sg13_lv_pmos w=4u l=0.4u ng=1 m=20 rfmode=1

* vcont decoupling
* w=l=26u: 1 pF, 32 ohm at twice the tank frequency, returns the common-mode varactor current
* to vss locally, because the loop filter is too far away to do so at 5 GHz
XCV vcont vss cap_cmim w=26u l=26u

* gate bias
* 20 segments of 25 um: 1.5 Mohm, corner near 50 kHz with the gate, keeps the bias
* noise below -119 dBc/Hz at 1 MHz
XRPL gatepl vblow vss rhigh w=0.5u l=25u b=19
XRPH gateph vbhigh vss rhigh w=0.5u l=25u b=19
XRNL gatenl vblow vss rhigh w=0.5u l=25u b=19
XRNH gatenh vbhigh vss rhigh w=0.5u l=25u b=19

.ends vco_varactor
