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
* w=80u l=0.5u: 40 um2 of gate a half, 0.49 pF inverted and 0.14 pF depleted at tt
XMPL vcont gatepl vcont vcont sg13_lv_pmos w=80u l=0.5u ng=20
XMPH vcont gateph vcont vcont sg13_lv_pmos w=80u l=0.5u ng=20
XMNL vcont gatenl vcont vcont sg13_lv_pmos w=80u l=0.5u ng=20
XMNH vcont gatenh vcont vcont sg13_lv_pmos w=80u l=0.5u ng=20

* gate bias
* l=34u: 100 kohm, 0.3% of the tank loss each
XRPL gatepl vblow vss rhigh w=0.5u l=34u
XRPH gateph vbhigh vss rhigh w=0.5u l=34u
XRNL gatenl vblow vss rhigh w=0.5u l=34u
XRNH gatenh vbhigh vss rhigh w=0.5u l=34u

* wire loads
XCWPL gatepl vss cparasitic c=5f
XCWPH gateph vss cparasitic c=5f
XCWNL gatenl vss cparasitic c=5f
XCWNH gatenh vss cparasitic c=5f
.ends vco_varactor
