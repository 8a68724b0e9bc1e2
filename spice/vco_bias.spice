* vco_bias reference, enable buffer and varactor bias
.subckt vco_bias iref en enq vbias vdd vss

* reference diode, one tail unit
* The diode has no series copy of the tail switch, because the switches sit above the
* mirror outputs and a copy at the diode could not pass 200 uA at ss_cold.
XMR iref iref vss vss sg13_lv_nmos w=12u l=1u ng=2

* enable buffer
* sized to swing the 240 um of switch gates within 0.3 ns
XMI1P enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMI1N enb en vss vss sg13_lv_nmos w=1u l=0.13u
XMI2P enq enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMI2N enq enb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* varactor gate bias
* vbias is the reference diode's VGS less the VGS of a replica varactor PMOS, so the
* varactor transition follows the PMOS threshold and never sees the supply.
* w=2u l=0.5u: varactor length, weak inversion at 1.5 uA like the varactor edge
XMP vbias vbias iref iref sg13_lv_pmos w=2u l=0.5u
* l=34u: 100 kohm, takes 1.5 uA of the reference current at 0.15 V
XR2 vbias vss vss rhigh w=0.5u l=34u
* w=l=25.8u: 1 pF against coupling from the varactor gates
XCB vbias vss cap_cmim w=25.8u l=25.8u

* wire loads
XCW1 iref vss cparasitic c=8f
XCW2 enq vss cparasitic c=10f
XCW3 vbias vss cparasitic c=6f
.ends vco_bias
