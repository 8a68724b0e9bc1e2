startup enable edge with a noise kick
.include spice/vco_core.spice
.include benches/vco_fixture.spice

.param vsup={vdd}
.param vc=0.6
.param b3=1 b2=0 b1=0 b0=0
.param tedge=2n
Ven enin 0 pwl(0 0 {tedge} 0 {tedge + 100p} {vsup})

* stand-in for device noise, 1 uA for 0.5 ns at the edge
Ikick tankn tankp pwl(0 0 {tedge} 0 {tedge + 10p} 1u {tedge + 490p} 1u {tedge + 500p} 0)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save tankp tankn en
tran 2p 60n 0 2p
let tankd = v(tankp) - v(tankn)
meas tran ten when v(en)=0.6 rise=1
let t_edge_ns = ten * 1e9
echo "t_edge_ns = $&t_edge_ns"
wrdata tankd.txt tankd
.endc
.end
