pushing frequency against supply at vcont 0.6 V
.include spice/vco_core.spice
.include benches/vco_fixture.spice

* the supplies are fixed by definition of the figure, not by the corner
.param vlow={1.20 + 0}
.param vhigh={1.26 + 0}
.param high=0
.param vsup={vlow + high * (vhigh - vlow)}
.param vc=0.6
.param b3=1 b2=0 b1=0 b0=0
Ven enin 0 {vsup}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save outp outn vdd

* low supply
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran vfirst avg v(vdd) from=20n to=30n
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_low = 20 / (tstop - tstart) / 1e9
echo "f_low_supply_ghz = $&f_low"

* high supply
alterparam high=1
reset
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran vsecond avg v(vdd) from=20n to=30n
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_high = 20 / (tstop - tstart) / 1e9
echo "f_high_supply_ghz = $&f_high"

let push_mhz_per_v = abs(f_high - tran1.f_low) * 1000 / (vsecond - tran1.vfirst)
echo "push_mhz_per_v = $&push_mhz_per_v"
.endc
.end
