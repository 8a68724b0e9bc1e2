kvco tuning slope about vcont 0.6 V at code 8
.include spice/vco_core.spice
.include benches/vco_fixture.spice

.param vsup={vdd}
.param vc=0.5
.param b3=1 b2=0 b1=0 b0=0
Ven enin 0 {vsup}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save outp outn

* vcont 0.5 V
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_below = 20 / (tstop - tstart) / 1e9
echo "f_vcont_0p5_ghz = $&f_below"

* vcont 0.7 V
alterparam vc=0.7
reset
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_above = 20 / (tstop - tstart) / 1e9
echo "f_vcont_0p7_ghz = $&f_above"

let kvco_mhz_per_v = abs(f_above - tran1.f_below) * 1000 / 0.2
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
.endc
.end
