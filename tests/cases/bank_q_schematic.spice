* bank schematic with an image unit beside bit 0

.subckt vco_bank_unit tankp tankn en vdd vss
XCP tankp a cap_cmim w=5.91u l=5.91u $ tank side first
XCN tankn b cap_cmim w=5.91u l=5.91u
XSW a en b vss sg13_lv_nmos w=2u l=0.13u ng=1 m=13
+ rfmode=1
XDA a en vss vss sg13_lv_nmos w=0.15u l=1u
XDB b en vss vss sg13_lv_nmos w=0.15u l=1u
XUA a en vdd vdd sg13_lv_pmos w=0.15u l=2u
XUB b en vdd vdd sg13_lv_pmos w=0.15u l=2u
.ends vco_bank_unit

.subckt vco_bank_buffer in out vdd vss
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends vco_bank_buffer

.subckt vco_bank tankp tankn trim3 trim2 trim1 trim0 vdd vss
XB0 trim0 en0 vdd vss vco_bank_buffer
XB1 trim1 en1 vdd vss vco_bank_buffer
XB2 trim2 en2 vdd vss vco_bank_buffer
XB3 trim3 en3 vdd vss vco_bank_buffer
XU0 tankp tankn en0 vdd vss vco_bank_unit
XU0I tankp tankn vss vdd vss vco_bank_unit
XU1A tankp tankn en1 vdd vss vco_bank_unit
XU1B tankp tankn en1 vdd vss vco_bank_unit
XU2A tankp tankn en2 vdd vss vco_bank_unit
XU2B tankp tankn en2 vdd vss vco_bank_unit
XU2C tankp tankn en2 vdd vss vco_bank_unit
XU2D tankp tankn en2 vdd vss vco_bank_unit
XU3A tankp tankn en3 vdd vss vco_bank_unit
XU3B tankp tankn en3 vdd vss vco_bank_unit
XU3C tankp tankn en3 vdd vss vco_bank_unit
XU3D tankp tankn en3 vdd vss vco_bank_unit
XU3E tankp tankn en3 vdd vss vco_bank_unit
XU3F tankp tankn en3 vdd vss vco_bank_unit
XU3G tankp tankn en3 vdd vss vco_bank_unit
XU3H tankp tankn en3 vdd vss vco_bank_unit
XCF1 tankp tankn cap_cmim w=8u l=6.5u
XCF2 tankn tankp cap_cmim w=8u l=6.5u
.ends vco_bank
