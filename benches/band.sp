band reach of codes 0 and 15 at vcont 0.6 V
.include spice/vco_core.spice
.include benches/vco_fixture.spice

.param vsup={vdd}
.param vc=0.6
.param b3=0 b2=0 b1=0 b0=0
Ven enin 0 {vsup}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save outp outn

* code 0
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_code0 = 20 / (tstop - tstart) / 1e9
echo "f_code0_ghz = $&f_code0"

* code 15
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_code15 = 20 / (tstop - tstart) / 1e9
echo "f_code15_ghz = $&f_code15"

let reach_pct = min(tran1.f_code0 / 2.5 - 1, 1 - f_code15 / 2.5) * 100
echo "reach_pct = $&reach_pct"
.endc
.end
