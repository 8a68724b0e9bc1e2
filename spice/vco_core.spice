* vco_core 2.5 GHz LC VCO core
.subckt vco_core tankp tankn outp outn iref vcont en trim3 trim2 trim1 trim0 vdd vss
XPAIR tankp tankn tail vdd vss vco_pair
XVAR tankp tankn vcont vblow vbhigh vss vco_varactor
XBANK tankp tankn trim3 trim2 trim1 trim0 vdd vss vco_bank
XTAIL tail iref enq vss vco_tail
XBIAS iref en enq vblow vbhigh vdd vss vco_bias
XBUF tankp tankn outp outn iref enq vdd vss vco_buffer

* tank bus to the coil ports
XCWP tankp vss cparasitic c=40f
XCWN tankn vss cparasitic c=40f
.ends vco_core
