varactor capacitance and Q per side at the tank against vcont
.include benches/vco_fixture_bias.spice

.param vc=0.6

* drive the tank differentially from vdd
Vtp tankp vdd dc 0 ac 0.5
Vtn tankn vdd dc 0 ac 0.5 180
Vvc vcont 0 {vc}
XVAR tankp tankn vcont vblow vbhigh 0 vco_varactor

.control
set num_threads=1
let wc = 2*pi*2.5e9
let cside = vector(3)*0
let qside = vector(3)*0
let found = vector(3)*0
compose points values 0.2 0.6 1.0

* sweep vcont over its range
foreach index 0 1 2
  let vcont = const.points[$index]
  alter vvc dc = $&vcont
  destroy all
  ac lin 1 2.5g 2.5g
  let y = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
  let const.cside[$index] = 2*imag(y)/wc*1e15
  let const.qside[$index] = imag(y)/real(y)
  let const.found[$index] = length(y)
end

* report the swing and the worst Q
if found[0]*found[1]*found[2] > 0
  let value = cside[0]
  echo "c_vcont_0p2_ff = $&value"
  let value = cside[1]
  echo "c_vcont_0p6_ff = $&value"
  let value = cside[2]
  echo "c_vcont_1p0_ff = $&value"
  let swing = cside[2] - cside[0]
  echo "c_swing_ff = $&swing"
  let value = qside[1]
  echo "q_vcont_0p6 = $&value"
  let value = vecmin(qside)
  echo "q_min = $&value"
end
.endc
.end
