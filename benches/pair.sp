pair gm and tank loading of the cross-coupled pair at its operating point
.include benches/vco_fixture_bias.spice

* tank held at vdd through the coil, driven differentially
LBP vdd tankp 2n
LBN vdd tankn 2n
Ip tankp 0 dc 0 ac 0.5
In tankn 0 dc 0 ac -0.5
XPAIR tankp tankn tail 0 vco_pair
XTAIL tail iref enq 0 vco_tail

.control
set num_threads=1
op
let gm_ms = @n.xpair.xm1.nsg13_lv_nmos[gm] * 1000
let id_ma = @n.xpair.xm1.nsg13_lv_nmos[ids] * 1000
echo "gm_ms = $&gm_ms"
echo "id_ma = $&id_ma"

* the coil is removed from the admittance by hand
ac lin 1 2.5e9 2.5e9
let ydiff = -0.5 / (v(tankp) - v(tankn)) - 1 / (2 * j(2 * pi * 2.5e9) * 2e-9)
let c_side_ff = 2 * imag(ydiff) / (2 * pi * 2.5e9) * 1e15
let g_side_ms = 2 * real(ydiff) * 1000
echo "c_side_ff = $&c_side_ff"
echo "g_side_ms = $&g_side_ms"
.endc
.end
