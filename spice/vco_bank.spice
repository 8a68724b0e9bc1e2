* vco_bank

.subckt vco_bank_unit tankp tankn en bias vdd vss
* couple the tank to the switch
XCP tankp a cap_cmim w=5.91u l=5.91u $ 53 fF, minus the 16 fF off state gives the 38 fF step at tt
XCN tankn b cap_cmim w=5.91u l=5.91u $ mirrored, so the bottom plates both face the switch

* switch the pair in
XSW a en b vss sg13_lv_nmos w=2u l=0.13u ng=1 m=13 rfmode=1 $ 13 fingers: on-state Q of a unit 61 at ss_hot, extracted, with its wiring

* bias the bottom plates
* The pull-ups sit in weak inversion, mirrored from the row's bias generator, so that their
* channels hold almost no charge. Switched from en in strong inversion, the channel was a lossy
* RC line at 2.5 GHz on the RF model, with an off-state Q of the unit of 21 at tt.
* The pull devices are written quasi-static, because on the RF model they doubled the time of
* every whole-VCO transient (an osc run at tt took 167 s against 92 s) while the tank's loss
* moved by about 0.2%. The bank_q testbench puts them on the RF model for the Q rows.
XDA a en vss vss sg13_lv_nmos w=0.15u l=0.5u $ pulls a to 0 V when on; l=1u stalled the VCO transients on the RF model
XDB b en vss vss sg13_lv_nmos w=0.15u l=0.5u $ as XDA
XUA a bias vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ holds a at vdd when off and sources 4 to 44 nA; off-state Q of a unit 193 at ff_hot on the RF model, extracted
XUB b bias vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ as XUA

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

* bias the pull-ups of each row
* The sink is always on, so the pull-ups of units that are on fight their pull-downs with a
* few tens of nA. Switching it off with en left the bias node floating at ss_cold, where the
* RF model then stalled the VCO transients.
XBD1 biastop biastop vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=5 $ 10 times a pull-up
XBS1 biastop vss vss vdd sg13_lv_pmos w=0.15u l=10u $ about 170 nA at tt
XBD2 biasbottom biasbottom vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=5
XBS2 biasbottom vss vss vdd sg13_lv_pmos w=0.15u l=10u

* place bit 0, and its image held off
XU0 tankp tankn en0 biastop vdd vss vco_bank_unit
XIMAGE tankp tankn vss biasbottom vdd vss vco_bank_unit

* place bit 1
XU1A tankp tankn en1 biastop vdd vss vco_bank_unit
XU1B tankp tankn en1 biasbottom vdd vss vco_bank_unit

* place bit 2
XU2A tankp tankn en2 biastop vdd vss vco_bank_unit
XU2B tankp tankn en2 biastop vdd vss vco_bank_unit
XU2C tankp tankn en2 biasbottom vdd vss vco_bank_unit
XU2D tankp tankn en2 biasbottom vdd vss vco_bank_unit

* place bit 3
XU3A tankp tankn en3 biastop vdd vss vco_bank_unit
XU3B tankp tankn en3 biastop vdd vss vco_bank_unit
XU3C tankp tankn en3 biastop vdd vss vco_bank_unit
XU3D tankp tankn en3 biastop vdd vss vco_bank_unit
XU3E tankp tankn en3 biasbottom vdd vss vco_bank_unit
XU3F tankp tankn en3 biasbottom vdd vss vco_bank_unit
XU3G tankp tankn en3 biasbottom vdd vss vco_bank_unit
XU3H tankp tankn en3 biasbottom vdd vss vco_bank_unit

* band centring capacitor
* w=6.9u l=6.44u: 67.7 fF each, antiparallel, so that 2.5 GHz sits midway between codes 7 and 8
* at tt (2.511 and 2.489 GHz on the drawn blocks). Cut from 68.3 fF after the weak-inversion
* pull-ups raised the step.
XCF1 tankp tankn cap_cmim w=6.9u l=6.44u
XCF2 tankn tankp cap_cmim w=6.9u l=6.44u
.ends vco_bank
