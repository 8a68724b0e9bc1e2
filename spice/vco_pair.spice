* vco_pair cross-coupled NMOS pair
.subckt vco_pair tankp tankn tail vdd vss

* negative resistance
* 36 fingers of 2 um each: 0.8 mA at 11 uA/um, 8.1 mS of negative conductance and 200 fF per
* side at ss_hot, because 40 fingers gave only 3% more conductance for 9% more load.
* Written finger by finger as Magic extracts them, with the diffusion of a drain or source
* shared between two fingers as drawn, so that the tank sees the drawn junctions.
XM1 tankp tankn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=36 rfmode=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u
XM2 tankn tankp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=36 rfmode=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u

.ends vco_pair
