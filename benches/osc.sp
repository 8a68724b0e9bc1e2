osc steady oscillation at code 8, vcont 0.6 V
.include spice/vco_core.spice
.include benches/vco_fixture.spice

.param vsup={vdd}
.param vc=0.6
.param b3=1 b2=0 b1=0 b0=0
Ven enin 0 {vsup}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save outp outn tankp tankn vdd vdd#branch
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_ghz = 20 / (tstop - tstart) / 1e9
meas tran ptop max v(outp) from=20n to=30n
meas tran pbot min v(outp) from=20n to=30n
meas tran ntop max v(outn) from=20n to=30n
meas tran nbot min v(outn) from=20n to=30n
let swing_p = (ptop - pbot) * 1000
let swing_n = (ntop - nbot) * 1000
let swing_mvpp = min(swing_p, swing_n)
let tankd = v(tankp) - v(tankn)
meas tran tanktop max tankd from=20n to=30n
meas tran tankbot min tankd from=20n to=30n
let tank_mvpp = (tanktop - tankbot) * 1000
meas tran isup avg vdd#branch from=20n to=30n
meas tran vsupply avg v(vdd) from=20n to=30n
let power_mw = -isup * vsupply * 1000
echo "f_ghz = $&f_ghz"
echo "swing_mvpp = $&swing_mvpp"
echo "power_mw = $&power_mw"
echo "tank_mvpp = $&tank_mvpp"
.endc
.end
