bank capacitance, Q and linearity of the band bank at 2.5 GHz

.param code=0
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* drive the tank differentially from vdd
Vdd vdd 0 {vdd}
Vtp tankp vdd dc 0 ac 0.5
Vtn tankn vdd dc 0 ac 0.5 180

* drive the trim pins
Vb3 pin3 0 {bit3*vdd}
Vb2 pin2 0 {bit2*vdd}
Vb1 pin1 0 {bit1*vdd}
Vb0 pin0 0 {bit0*vdd}
R3 pin3 trim3 1k
R2 pin2 trim2 1k
R1 pin1 trim1 1k
R0 pin0 trim0 1k

* place the bank
Xdut tankp tankn trim3 trim2 trim1 trim0 vdd 0 vco_bank

.control
set num_threads=1

* hold results by code
let wc = 2*pi*2.5e9
let cside = vector(16)*0
let yre = vector(16)*0
let yim = vector(16)*0
let found = vector(16)*0
let cpush = vector(2)*0
let pushfound = vector(2)*0

* sweep the codes
foreach code 0 1 2 4 8 7 15
  echo "code $code"
  alterparam code=$code
  reset
  destroy all
  ac lin 1 2.5g 2.5g
  let y = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
  let const.yre[$code] = real(y)
  let const.yim[$code] = imag(y)
  let const.cside[$code] = 2*imag(y)/wc*1e15
  let const.found[$code] = length(y)
end

* measure pushing at code 8
alterparam code=8
alterparam vdd=1.20
reset
destroy all
echo "push 1.20 V"
ac lin 1 2.5g 2.5g
let y = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
let const.cpush[0] = 2*imag(y)/wc*1e15
let const.pushfound[0] = length(y)
alterparam vdd=1.26
reset
destroy all
echo "push 1.26 V"
ac lin 1 2.5g 2.5g
let y = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
let const.cpush[1] = 2*imag(y)/wc*1e15
let const.pushfound[1] = length(y)

* report capacitance by code
foreach code 0 1 2 4 8 7 15
  if found[$code] > 0
    let value = cside[$code]
    echo "c_code{$code}_ff = $&value"
  end
end

* report step and linearity
if found[0]*found[15] > 0
  let step = (cside[15] - cside[0])/15
  echo "step_ff = $&step"
  if found[1]*found[2]*found[4]*found[8]*found[7] > 0
    let worst = 0
    foreach code 1 2 4 8 7
      let error = abs(cside[$code] - cside[0] - $code*step)/step
      if error > worst
        let worst = error
      end
    end
    echo "dnl_max_lsb = $&worst"
  end
end

* report bank Q
foreach code 0 15
  if found[$code] > 0
    let q = yim[$code]/yre[$code]
    echo "q_code{$code} = $&q"
  end
end

* report unit Q from the admittance that each bit adds over code 0
if found[0]*found[1]*found[2]*found[4]*found[8] > 0
  let qmin = 1e9
  foreach code 1 2 4 8
    let q = (yim[$code] - yim[0])/(yre[$code] - yre[0])
    echo "q_bit{$code} = $&q"
    if q < qmin
      let qmin = q
    end
  end
  echo "q_unit_min = $&qmin"
end

* report pushing
if pushfound[0]*pushfound[1] > 0
  let push = (cpush[1] - cpush[0])/0.06
  echo "dc_push_ff_per_v = $&push"
end
.endc
.end
