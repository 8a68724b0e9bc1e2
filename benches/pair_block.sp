pair negative conductance and tank loading with an ideal 1.6 mA tail

* tank held at vdd through the coil, driven differentially
Vdd vdd 0 {vdd}
LBP vdd tankp 2n
LBN vdd tankn 2n
Ip tankp 0 dc 0 ac 0.5
In tankn 0 dc 0 ac -0.5
Itail tail 0 1.6m
XPAIR tankp tankn tail vdd 0 vco_pair

.control
set num_threads=1

* the coil is removed from the admittance by hand
ac lin 1 2.5e9 2.5e9
let ydiff = -0.5 / (v(tankp) - v(tankn)) - 1 / (2 * j(2 * pi * 2.5e9) * 2e-9)
let c_side_ff = 2 * imag(ydiff) / (2 * pi * 2.5e9) * 1e15
let gneg_ms = -2 * real(ydiff) * 1000
echo "c_side_ff = $&c_side_ff"
echo "gneg_ms = $&gneg_ms"
.endc
.end
