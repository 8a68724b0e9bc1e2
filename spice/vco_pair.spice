* vco_pair cross-coupled NMOS pair
.subckt vco_pair tankp tankn tail vss

* negative resistance
* w=80u: 0.7 mA each at 8.8 uA/um, gm/ID 12.1 (8.5 mS) in the nmos l=0.13 ss_hot table, 202 fF a side
XM1 tankp tankn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=40 rfmode=1
XM2 tankn tankp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=40 rfmode=1

* wire loads
XCW1 tail vss cparasitic c=6f
.ends vco_pair
