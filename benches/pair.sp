pair negative conductance and tank loading of the cross-coupled pair at its operating point
.include benches/vco_fixture_bias.spice

* tank held at vdd through the coil, driven differentially
LBP vdd tankp 2n
LBN vdd tankn 2n
Ip tankp 0 dc 0 ac 0.5
In tankn 0 dc 0 ac -0.5
XPAIR tankp tankn tail vdd 0 vco_pair
XTAIL tail iref enq 0 vco_tail

.control
set num_threads=1

* the coil is removed from the admittance by hand
ac lin 1 2.5e9 2.5e9
let ydiff = -0.5 / (v(tankp) - v(tankn)) - 1 / (2 * j(2 * pi * 2.5e9) * 2e-9)
let c_side_ff = 2 * imag(ydiff) / (2 * pi * 2.5e9) * 1e15
let gm_ms = -2 * real(ydiff) * 1000
echo "c_side_ff = $&c_side_ff"
echo "gm_ms = $&gm_ms"
.endc
.end
