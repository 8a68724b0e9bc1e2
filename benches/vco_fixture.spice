* vco_fixture coil, sources and loads around vco_core

* coil, 2 nH per side with Q of 10 at 2.5 GHz and 100 fF
LCP vdd tankp 2n
RCP vdd tankp 314
CCP vdd tankp 100f
LCN vdd tankn 2n
RCN vdd tankn 314
CCN vdd tankn 100f

* sources and loads
.include vco_sources.spice

XDUT tankp tankn outp outn iref vcont en trim3 trim2 trim1 trim0 vdd 0 vco_core
