varactor capacitance and Q per side with fixed gate biases

* gate biases at their typical values, through the bias network's source resistance
Vbl vbl 0 0.02
Vbh vbh 0 0.42
RBL vbl vblow 10k
RBH vbh vbhigh 110k
CBL vblow 0 1p
CBH vbhigh 0 1p

* drive the tank differentially from vdd
Vdd vdd 0 {vdd}
Vtp tankp vdd dc 0 ac 0.5
Vtn tankn vdd dc 0 ac 0.5 180
Vvc vcont 0 0.6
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
  let swing = cside[2] - cside[0]
  echo "c_swing_ff = $&swing"
  let value = vecmin(qside)
  echo "q_min = $&value"
end
.endc
.end
