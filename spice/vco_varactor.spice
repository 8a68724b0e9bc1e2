* vco_varactor AC-coupled PMOS varactor pair
.subckt vco_varactor tankp tankn vcont vbias vss

* coupling capacitors
* w=l=51u: 3.9 pF, four times the largest varactor capacitance
XCCP tankp gatep cap_cmim w=51u l=51u
XCCN tankn gaten cap_cmim w=51u l=51u

* varactors, source, drain and well on vcont
* w=160u l=0.5u: 80 um2 of gate, 0.98 pF inverted and 0.28 pF depleted at tt
XMVP vcont gatep vcont vcont sg13_lv_pmos w=160u l=0.5u ng=40
XMVN vcont gaten vcont vcont sg13_lv_pmos w=160u l=0.5u ng=40

* gate bias
* l=17u: 50 kohm, 0.6% of the tank loss
XRBP gatep vbias vss rhigh w=0.5u l=17u
XRBN gaten vbias vss rhigh w=0.5u l=17u

* wire loads
XCWP gatep vss cparasitic c=8f
XCWN gaten vss cparasitic c=8f
.ends vco_varactor
