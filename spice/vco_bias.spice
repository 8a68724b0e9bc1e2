* vco_bias reference, enable buffer and varactor bias
.subckt vco_bias iref en enq vblow vbhigh vdd vss

* reference diode, one tail unit at 16.7 uA/um
* The diode has no series copy of the tail switch, because the switches sit above the
* mirror outputs and a copy at the diode could not pass 200 uA at ss_cold.
XMR iref iref vss vss sg13_lv_nmos w=12u l=1u ng=2

* enable buffer
* sized to swing the 240 um of switch gates within 0.3 ns
XMI1P enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMI1N enb en vss vss sg13_lv_nmos w=1u l=0.13u
XMI2P enq enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMI2N enq enb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* varactor gate biases
* vbhigh is the reference diode's VGS less a share of iref across rppd, and vblow sits
* one replica PMOS VGS lower, close to ground. Neither bias has a path from vdd.
* l=211u: 110 kohm, 130 mV at 1.2 uA, puts vbhigh at 0.42 V at tt
XR3 iref vbhigh vss rppd w=0.5u l=211u
* w=0.5u l=0.5u: varactor length, 0.7 uA/um and gm/ID 17 in the pmos l=0.5 tt table,
* its 0.41 V VGS sets the step between the biases
XMP vblow vblow vbhigh vbhigh sg13_lv_pmos w=0.5u l=0.5u
* l=3.4u: 10 kohm, holds vblow at 14 mV with 1.4 uA
XR2 vblow vss vss rhigh w=0.5u l=3.4u
* 400 kohm across the replica, keeps both biases defined
XRB vbhigh vblow vss rhigh w=0.5u l=135u
* w=l=25.8u: 1 pF on each bias against coupling from the varactor gates
XCBL vblow vss cap_cmim w=25.8u l=25.8u
XCBH vbhigh vss cap_cmim w=25.8u l=25.8u

* wire loads
XCW1 iref vss cparasitic c=8f
XCW2 enq vss cparasitic c=10f
XCW3 vblow vss cparasitic c=6f
XCW4 vbhigh vss cparasitic c=6f
.ends vco_bias
