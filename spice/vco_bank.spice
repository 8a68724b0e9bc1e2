* vco_bank

.subckt vco_bank_unit tankp tankn en vdd vss
* couple the tank to the switch
XCP tankp a cap_cmim w=5.91u l=5.91u $ 53 fF, minus the 16 fF off state gives the 38 fF step at tt
XCN tankn b cap_cmim w=5.91u l=5.91u $ mirrored, so the bottom plates both face the switch

* switch the pair in
XSW a en b vss sg13_lv_nmos w=2u l=0.13u ng=1 m=13 rfmode=1 $ 13 fingers: on-state Q of a unit 61 at ss_hot, extracted, with its wiring

* bias the bottom plates
* The pull-ups are simulated quasi-static. On the kit's RF model (rfmode=1) their channel is a
* lossy RC line at 2.5 GHz, and the off-state Q of the unit is 21 at tt for l=4u and 17 for l=2u.
XDA a en vss vss sg13_lv_nmos w=0.15u l=1u $ DC path only, adds under 1 fF
XDB b en vss vss sg13_lv_nmos w=0.15u l=1u $ DC path only, adds under 1 fF
XUA a en vdd vdd sg13_lv_pmos w=0.15u l=4u $ weak: off-state Q of the unit 119 at tt (its worst corner), 58 at l=2u
XUB b en vdd vdd sg13_lv_pmos w=0.15u l=4u $ as XUA

.ends vco_bank_unit

.subckt vco_bank_buffer in out vdd vss
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u $ about 2 fF on the trim pin
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u $ drives up to 8 switch gates, DC only
XP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends vco_bank_buffer

.subckt vco_bank tankp tankn trim3 trim2 trim1 trim0 vdd vss
* buffer the trim pins
XB0 trim0 en0 vdd vss vco_bank_buffer
XB1 trim1 en1 vdd vss vco_bank_buffer
XB2 trim2 en2 vdd vss vco_bank_buffer
XB3 trim3 en3 vdd vss vco_bank_buffer

* place bit 0, and its image held off
XU0 tankp tankn en0 vdd vss vco_bank_unit
XIMAGE tankp tankn vss vdd vss vco_bank_unit

* place bit 1
XU1A tankp tankn en1 vdd vss vco_bank_unit
XU1B tankp tankn en1 vdd vss vco_bank_unit

* place bit 2
XU2A tankp tankn en2 vdd vss vco_bank_unit
XU2B tankp tankn en2 vdd vss vco_bank_unit
XU2C tankp tankn en2 vdd vss vco_bank_unit
XU2D tankp tankn en2 vdd vss vco_bank_unit

* place bit 3
XU3A tankp tankn en3 vdd vss vco_bank_unit
XU3B tankp tankn en3 vdd vss vco_bank_unit
XU3C tankp tankn en3 vdd vss vco_bank_unit
XU3D tankp tankn en3 vdd vss vco_bank_unit
XU3E tankp tankn en3 vdd vss vco_bank_unit
XU3F tankp tankn en3 vdd vss vco_bank_unit
XU3G tankp tankn en3 vdd vss vco_bank_unit
XU3H tankp tankn en3 vdd vss vco_bank_unit

* band centring capacitor
* w=6.9u l=6.5u: 68 fF each, antiparallel, so that 2.5 GHz sits midway between codes 7 and 8
* at tt (2.510 and 2.489 GHz on the drawn blocks). Cut from 79 fF after the bottom-plate bars,
* the weak pull-ups and the image of bit 0 lowered the step and added an off unit.
XCF1 tankp tankn cap_cmim w=6.9u l=6.5u
XCF2 tankn tankp cap_cmim w=6.9u l=6.5u
.ends vco_bank
