* vco_tail filtered tail current source
.subckt vco_tail tail nref enq vss

* gate filter
* rppd 3.8 kohm with 0.5 pF here and 0.7 pF of mirror gates (nmos l=1 tt table) puts the corner near 35 MHz
XRF nref ngate vss rppd w=1u l=14.5u
XCF ngate vss cap_cmim w=18.3u l=18.3u

* mirror, eight units of the reference diode
* The eighth unit (1.6 mA) raises the pair's negative conductance at ss_hot by about 10%.
* w=12u l=1u: 16.7 uA/um, gm/ID 6.0 and VGS 0.57 V in the nmos l=1 tt table, long for matching
XMT1 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT2 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT3 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT4 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT5 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT6 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT7 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT8 sink ngate vss vss sg13_lv_nmos w=12u l=1u ng=2

* enable switches on the drain side
* The switches sit above the mirror so that closing them never moves the mirror
* sources, which would pull the filtered gate down through Cgs.
* w=24u l=0.13u each: 40 mV at 200 uA and ss_cold
XMS1 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS2 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS3 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS4 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS5 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS6 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS7 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS8 tail enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8

* second-harmonic trap
* w=l=36.5u: 2 pF, 16 ohm at 5 GHz
XCT tail vss cap_cmim w=36.5u l=36.5u

* wire loads
XCW1 ngate vss cparasitic c=4f
XCW2 sink vss cparasitic c=6f
.ends vco_tail
