* vco_buffer differential output buffer
.subckt vco_buffer tankp tankn outp outn nref enq vdd vss

* input coupling
* w=l=8.2u: 100 fF, so the tank sees about 22 fF per side in series with the 24 um pair
XCIP tankp gatep cap_cmim w=8.2u l=8.2u
XCIN tankn gaten cap_cmim w=8.2u l=8.2u

* gate bias at 0.75 vdd
* 60 kohm gate resistors, corner 27 MHz with the coupling capacitors
XRGP gatep vmid vss rhigh w=0.5u l=20u
XRGN gaten vmid vss rhigh w=0.5u l=20u
XRD1 vdd vmid vss rhigh w=0.5u l=10u
XRD2 vmid vss vss rhigh w=0.5u l=30u
XCM vmid vss cap_cmim w=10u l=10u

* differential pair, drains cross to the outputs
* w=24u: 12.5 uA/um at balance, gm/ID 11.7 in the nmos l=0.13 tt table, switches fully on the
* 0.48 V differential tank swing and keeps the common node above 0.25 V at ss_cold
XMP outn gatep common vss sg13_lv_nmos w=24u l=0.13u ng=12
XMN outp gaten common vss sg13_lv_nmos w=24u l=0.13u ng=12

* loads
* rppd w=2u l=5u: 700 ohm, pole near 4.5 GHz with the 30 fF divider input
XRLP vdd outp vss rppd w=2u l=5u
XRLN vdd outn vss rppd w=2u l=5u

* tail, three reference units with their own enable switches
XMT1 sink nref vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT2 sink nref vss vss sg13_lv_nmos w=12u l=1u ng=2
XMT3 sink nref vss vss sg13_lv_nmos w=12u l=1u ng=2
XMS1 common enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS2 common enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8
XMS3 common enq sink vss sg13_lv_nmos w=24u l=0.13u ng=8

* wire loads
XCWP outp vss cparasitic c=5f
XCWN outn vss cparasitic c=5f
XCWC common vss cparasitic c=4f
XCWS sink vss cparasitic c=3f
XCWGP gatep vss cparasitic c=3f
XCWGN gaten vss cparasitic c=3f
.ends vco_buffer
