vcont pin capacitance and leakage of the macro, oscillator held off
.include spice/vco_core.spice

.param vsup={vdd}
.param b3=1 b2=0 b1=0 b0=0

* coil, 2 nH per side with Q of 10 at 2.5 GHz and 100 fF
LCP vdd tankp 2n
RCP vdd tankp 314
CCP vdd tankp 100f
LCN vdd tankn 2n
RCN vdd tankn 314
CCN vdd tankn 100f

* supply, reference and trim pins as in operation, enable held low
Vdd vdd 0 {vsup}
Iref vdd iref 200u
RIref vdd iref 100k
CIref vdd iref 1p
Ven en 0 0
Vt3 trim3 0 {b3*vsup}
Vt2 trim2 0 {b2*vsup}
Vt1 trim1 0 {b1*vsup}
Vt0 trim0 0 {b0*vsup}
CLP outp 0 30f
CLN outn 0 30f

* vcont driven directly, so that its current is the pin's
Vpin vcont 0 dc 0.6 ac 1
XDUT tankp tankn outp outn iref vcont en trim3 trim2 trim1 trim0 vdd 0 vco_core

.control
set num_threads=1
let leak = vector(3)*0
let cpin = vector(3)*0
compose points values 0.2 0.6 1.0

* leakage from the operating point, capacitance at 100 kHz
foreach index 0 1 2
  let vcont = const.points[$index]
  alter vpin dc = $&vcont
  op
  let const.leak[$index] = -i(vpin) * 1e9
  destroy all
  ac lin 1 100k 100k
  let const.cpin[$index] = -imag(i(vpin)) / (2 * pi * 100e3) * 1e12
  destroy all
end

* sweep the capacitance at vcont 0.6 V for the corner of the gate bias network
alter vpin dc = 0.6
ac dec 20 100 10meg
let cf = -imag(i(vpin)) / (2 * pi * frequency) * 1e12
meas ac c1k find cf at=1k
meas ac c100k find cf at=100k
meas ac c1meg find cf at=1meg
let cmid = (c1k + c1meg) / 2
meas ac corner when cf=$&cmid
let corner_khz = corner / 1e3

* report each vcont point
let value = cpin[0]
echo "c_pin_0p2_pf = $&value"
let value = cpin[1]
echo "c_pin_0p6_pf = $&value"
let value = cpin[2]
echo "c_pin_1p0_pf = $&value"
echo "c_pin_1k_pf = $&c1k"
echo "c_pin_100k_pf = $&c100k"
echo "c_pin_1meg_pf = $&c1meg"
echo "gate_corner_khz = $&corner_khz"
let value = leak[0]
echo "leak_0p2_na = $&value"
let value = leak[1]
echo "leak_0p6_na = $&value"
let value = leak[2]
echo "leak_1p0_na = $&value"
.endc
.end
