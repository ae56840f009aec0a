ZQ replica pull-up and pull-down arrays against code at VDDQ/2
.param mismatch_sigma=0.01
* Skip the plain Newton pass at each operating point: it does not converge on the leg arrays.
.option noopiter

* REPLICA
* The replica is the first instance, as it is inside the calibration block of the train bench's
* ZQ search, so under the same seed it draws the same mismatch as there.
xzq zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_pin zq_pd zq_ref
+ vddq vss vdd 0 zq_replica

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vss vss 0 0

* BOTH REPLICA NODES HELD AT VDDQ/2, IN PLACE OF THE ZQ RESISTOR AND THE PULL-UP COPY
vpin zq_pin 0 {0.5*vddq}
vnode zq_pd 0 {0.5*vddq}

* CODES
vzqpu0 zqpu0 0 0
vzqpu1 zqpu1 0 0
vzqpu2 zqpu2 0 0
vzqpu3 zqpu3 0 0
vzqpu4 zqpu4 0 0
vzqpu5 zqpu5 0 0
vzqpd0 zqpd0 0 0
vzqpd1 zqpd1 0 0
vzqpd2 zqpd2 0 0
vzqpd3 zqpd3 0 0
vzqpd4 zqpd4 0 0
vzqpd5 zqpd5 0 0

.control
* Operating points by source stepping: about 65 iterations each, where gmin stepping takes about 260.
option gminsteps=0
op
set supply = "$&v(vdd)"
destroy all
setplot const

* The legs sit between forced nodes, so their currents add: a code's current is that of code 0 plus
* the step of each set bit, measured alone. Against an operating point at every code the sums agree
* within 3e-5 of the current (tt_25c, seed 1001).
let pullup = vector(7)
let pulldown = vector(7)

* PULL-UP ARRAY, PULL-DOWN ARRAY OFF
* The current into the pin's source is what the pull-up array pushes into the pin.
op
let pullup[0] = i(vpin)
destroy all
setplot const
let index = 1
foreach bit 0 1 2 3 4 5
  alter vzqpu$bit dc = $supply
  op
  let pullup[index] = i(vpin)
  destroy all
  setplot const
  alter vzqpu$bit dc = 0
  let index = index + 1
end

* PULL-DOWN ARRAY, PULL-UP ARRAY AND ITS COPY OFF
* The pull-down array draws its current out of the node's source.
op
let pulldown[0] = i(vnode)
destroy all
setplot const
let index = 1
foreach bit 0 1 2 3 4 5
  alter vzqpd$bit dc = $supply
  op
  let pulldown[index] = i(vnode)
  destroy all
  setplot const
  alter vzqpd$bit dc = 0
  let index = index + 1
end

* TABLES
let code = 1
while code < 64
  let up = pullup[0]
  let down = pulldown[0]
  let weight = 1
  let index = 1
  while index < 7
    let on = floor(code/weight) - 2*floor(code/(2*weight))
    let up = up + on*(pullup[index] - pullup[0])
    let down = down + on*(pulldown[index] - pulldown[0])
    let weight = 2*weight
    let index = index + 1
  end
  echo "replica_pullup_current_a_c$&code = $&up"
  echo "replica_pulldown_current_a_c$&code = $&down"
  let code = code + 1
end
.endc
.end
