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
op
set supply = "$&v(vdd)"
destroy all
setplot const

* PULL-UP ARRAY, PULL-DOWN ARRAY OFF
* The current into the pin's source is what the pull-up array pushes into the pin.
let code = 1
while code < 64
  let level = $supply*(floor(code/1) - 2*floor(code/2))
  alter vzqpu0 dc = $&level
  let level = $supply*(floor(code/2) - 2*floor(code/4))
  alter vzqpu1 dc = $&level
  let level = $supply*(floor(code/4) - 2*floor(code/8))
  alter vzqpu2 dc = $&level
  let level = $supply*(floor(code/8) - 2*floor(code/16))
  alter vzqpu3 dc = $&level
  let level = $supply*(floor(code/16) - 2*floor(code/32))
  alter vzqpu4 dc = $&level
  let level = $supply*(floor(code/32) - 2*floor(code/64))
  alter vzqpu5 dc = $&level
  op
  echo "replica_pullup_current_a_c$&code = $&i(vpin)"
  destroy all
  setplot const
  let code = code + 1
end

* PULL-DOWN ARRAY, PULL-UP ARRAY AND ITS COPY OFF
* The pull-down array draws its current out of the node's source.
alter vzqpu0 dc = 0
alter vzqpu1 dc = 0
alter vzqpu2 dc = 0
alter vzqpu3 dc = 0
alter vzqpu4 dc = 0
alter vzqpu5 dc = 0
let code = 1
while code < 64
  let level = $supply*(floor(code/1) - 2*floor(code/2))
  alter vzqpd0 dc = $&level
  let level = $supply*(floor(code/2) - 2*floor(code/4))
  alter vzqpd1 dc = $&level
  let level = $supply*(floor(code/4) - 2*floor(code/8))
  alter vzqpd2 dc = $&level
  let level = $supply*(floor(code/8) - 2*floor(code/16))
  alter vzqpd3 dc = $&level
  let level = $supply*(floor(code/16) - 2*floor(code/32))
  alter vzqpd4 dc = $&level
  let level = $supply*(floor(code/32) - 2*floor(code/64))
  alter vzqpd5 dc = $&level
  op
  echo "replica_pulldown_current_a_c$&code = $&i(vnode)"
  destroy all
  setplot const
  let code = code + 1
end
.endc
.end
