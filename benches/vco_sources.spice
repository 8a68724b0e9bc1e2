* vco_sources supply, reference, control inputs and divider loads of the macro

* supply
Vdd vdd 0 {vsup}

* reference current, 200 uA with its source impedance
Iref vdd iref 200u
RIref vdd iref 100k
CIref vdd iref 1p

* control inputs through their source impedances
Vvc vcin 0 {vc}
RVC vcin vcont 10k
REN enin en 1k
Vt3 t3in 0 {b3*vsup}
Vt2 t2in 0 {b2*vsup}
Vt1 t1in 0 {b1*vsup}
Vt0 t0in 0 {b0*vsup}
RT3 t3in trim3 1k
RT2 t2in trim2 1k
RT1 t1in trim1 1k
RT0 t0in trim0 1k

* divider inputs
CLP outp 0 30f
CLN outn 0 30f
