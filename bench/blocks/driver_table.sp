DQ driver pull-up and pull-down against code at 0.75 VDDQ
.param mismatch_sigma=0.01
* Skip the plain Newton pass at each operating point: it does not converge on the leg array.
.option noopiter

* DRIVER
* The driver is the first instance, as in the lane decks, so its legs draw the same mismatch.
xdrv dp dn dpp dnp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ffe0 ffe1 ffe2 ffe3
+ dq_pad vddq_dq vss_die vdd_drv 0 dq_driver

* SUPPLIES AND PAD
vdrv vdd_drv 0 {vdd}
vddq vddq_dq 0 {vddq}
vss vss_die 0 0
vforce dq_pad 0 {0.75*vddq}

* DATA AND CODES
vdp dp 0 0
vdn dn 0 0
vdpp dpp 0 0
vdnp dnp 0 0
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0
vpd5 pd5 0 0
vffe0 ffe0 0 0
vffe1 ffe1 0 0
vffe2 ffe2 0 0
vffe3 ffe3 0 0

.control
* Operating points by source stepping, a quarter of the iterations of gmin stepping.
option gminsteps=0
op
set supply = "$&v(vdd_drv)"
destroy all
setplot const

* Both sides take the same code; the current into the forcing source is what the pull-up
* pushes into the pad, and minus what the pull-down draws from it.
* The legs sit between forced nodes, so their currents add: a code's current is that of code 0 plus
* the step of each set bit, measured alone. Against an operating point at every code the sums agree
* within 1e-5 of the current (tt_25c, seed 1).
let pullup = vector(7)
let pulldown = vector(7)
alter vdp dc = $supply
alter vdn dc = $supply
op
let pullup[0] = i(vforce)
destroy all
setplot const
alter vdp dc = 0
alter vdn dc = 0
op
let pulldown[0] = i(vforce)
destroy all
setplot const
let index = 1
foreach bit 0 1 2 3 4 5
  alter vpu$bit dc = $supply
  alter vpd$bit dc = $supply
  alter vdp dc = $supply
  alter vdn dc = $supply
  op
  let pullup[index] = i(vforce)
  destroy all
  setplot const
  alter vdp dc = 0
  alter vdn dc = 0
  op
  let pulldown[index] = i(vforce)
  destroy all
  setplot const
  alter vpu$bit dc = 0
  alter vpd$bit dc = 0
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
  echo "pullup_current_a_c$&code = $&up"
  echo "pulldown_current_a_c$&code = $&down"
  let code = code + 1
end
.endc
.end
