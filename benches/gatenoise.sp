gatenoise varactor gate bias noise against its frequency sensitivity at code 8, vcont 0.6 V
.include spice/vco_core.spice
.include benches/vco_fixture.spice

.param vsup={vdd}
.param vc=0.6
.param b3=1 b2=0 b1=0 b0=0
.param ilow=0 ihigh=0
.param klow=0 khigh=0
Ven enin 0 {vsup}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* loop filter capacitor, so that vcont carries no noise of its own at 1 MHz
CLF vcont 0 1n

* reference input for the noise analysis
Vnoise nin 0 dc 0 ac 1
Rnoise nin 0 1k

* offset one low and one high gate through their 1.5 Mohm bias resistors
Iofl 0 xdut.xvar.gatepl dc {ilow}
Iofh 0 xdut.xvar.gateph dc {ihigh}

* frequency noise, each varactor voltage weighted by its gate sensitivity in Hz/V
Epl s1 0 xdut.xvar.gatepl vcont {klow}
Eph s2 s1 xdut.xvar.gateph vcont {khigh}
Enl s3 s2 xdut.xvar.gatenl vcont {klow}
Enh fnoise s3 xdut.xvar.gatenh vcont {khigh}
Rsum fnoise 0 1g

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save outp outn xdut.xvar.gatepl xdut.xvar.gateph
let sensitivity = vector(2)*0

* base run
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
meas tran vlow avg v(xdut.xvar.gatepl) from=20n to=30n
meas tran vhigh avg v(xdut.xvar.gateph) from=20n to=30n
let f_base = 20 / (tstop - tstart)
let f_base_ghz = f_base / 1e9
echo "f_base_ghz = $&f_base_ghz"

* low gate raised by about 20 mV
alterparam ilow=13n
reset
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
meas tran vmoved avg v(xdut.xvar.gatepl) from=20n to=30n
let const.sensitivity[0] = (20 / (tstop - tstart) - tran1.f_base) / (vmoved - tran1.vlow)
let dv_low_mv = (vmoved - tran1.vlow) * 1000
let k_low_mhz_per_v = const.sensitivity[0] / 1e6
echo "dv_low_mv = $&dv_low_mv"
echo "k_low_mhz_per_v = $&k_low_mhz_per_v"

* high gate raised by about 20 mV
alterparam ilow=0
alterparam ihigh=13n
reset
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
meas tran vmoved avg v(xdut.xvar.gateph) from=20n to=30n
let const.sensitivity[1] = (20 / (tstop - tstart) - tran1.f_base) / (vmoved - tran1.vhigh)
let dv_high_mv = (vmoved - tran1.vhigh) * 1000
let k_high_mhz_per_v = const.sensitivity[1] / 1e6
echo "dv_high_mv = $&dv_high_mv"
echo "k_high_mhz_per_v = $&k_high_mhz_per_v"

* phase noise of the low gates, the high gates and all four at 1 MHz, L = Sf / (2 fm^2)
alterparam ihigh=0
foreach group 1 2 3
  let kl = const.sensitivity[0] * (($group = 1) + ($group = 3))
  let kh = const.sensitivity[1] * (($group = 2) + ($group = 3))
  alterparam klow=$&kl
  alterparam khigh=$&kh
  reset
  noise v(fnoise) vnoise lin 1 1e6 1e6
  let pn = 10 * log10(onoise_spectrum^2 / 2e12)
  if $group = 1
    echo "pn_low_1mhz_dbc = $&pn"
  end
  if $group = 2
    echo "pn_high_1mhz_dbc = $&pn"
  end
  if $group = 3
    echo "pn_all_1mhz_dbc = $&pn"
  end
end
.endc
.end
