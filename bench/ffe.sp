ffe de-emphasis of the dq driver into 50 ohm to vddq

.param mismatch_sigma=0.01
* Skip the plain Newton pass at each operating point: it does not converge on the leg array,
* and gmin stepping alone takes half the iterations.
.option noopiter
.param npu=40 npd=40 nffe=0 dmain=1 dpost=1 force=0
.func bit(n,w) {floor(n/w) - 2*floor(n/(2*w))}
.include build/spice/dq_driver.sp

xdriver dp dn dpp dnp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ffe0 ffe1 ffe2 ffe3 pad vddq vssq vdd vss dq_driver

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddq vddq 0 {vddq}
vvssq vssq 0 0

* DATA
vdp dp 0 {vdd*dmain}
vdn dn 0 {vdd*dmain}
vdpp dpp 0 {vdd*dpost}
vdnp dnp 0 {vdd*dpost}

* CODES
vpu0 pu0 0 {vdd*bit(npu,1)}
vpu1 pu1 0 {vdd*bit(npu,2)}
vpu2 pu2 0 {vdd*bit(npu,4)}
vpu3 pu3 0 {vdd*bit(npu,8)}
vpu4 pu4 0 {vdd*bit(npu,16)}
vpu5 pu5 0 {vdd*bit(npu,32)}
vpd0 pd0 0 {vdd*bit(npd,1)}
vpd1 pd1 0 {vdd*bit(npd,2)}
vpd2 pd2 0 {vdd*bit(npd,4)}
vpd3 pd3 0 {vdd*bit(npd,8)}
vpd4 pd4 0 {vdd*bit(npd,16)}
vpd5 pd5 0 {vdd*bit(npd,32)}
vffe0 ffe0 0 {vdd*bit(nffe,1)}
vffe1 ffe1 0 {vdd*bit(nffe,2)}
vffe2 ffe2 0 {vdd*bit(nffe,4)}
vffe3 ffe3 0 {vdd*bit(nffe,8)}

* PAD AND TERMINATION
* With force = 1 the termination becomes a stiff source at 0.75 VDDQ for the impedance search.
cpad pad 0 {200f*cscale}
rterm pad term {force*1m + (1-force)*50}
vterm term 0 {force*0.75*vddq + (1-force)*vddq}

.control
* The sweep file is started afresh, so a run that stops early leaves it short, never an old one whole.
echo "p full_high steady_high full_low steady_low" > ffe_sweep.txt
set target = 48

* PULL-UP SEARCH
alterparam force = 1
alterparam dmain = 1
alterparam npd = 0
set code = 0
set weight = 32
repeat 6
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam npu = $trial
  reset
  op
  let r = (v(vddq) - v(pad))/abs(i(vterm))
  if r > $target
    set code = $trial
  end
  let half = $weight/2
  set weight = "$&half"
end
alterparam npu = $code
reset
op
let r = (v(vddq) - v(pad))/abs(i(vterm))
set rlow = "$&r"
let next = $code + 1
set next = "$&next"
alterparam npu = $next
reset
op
let r = (v(vddq) - v(pad))/abs(i(vterm))
set rhigh = "$&r"
set npu = $code
set rpu = $rlow
let error_low = abs($rlow - $target)
let error_high = abs($rhigh - $target)
if error_high < error_low
  set npu = $next
  set rpu = $rhigh
end

* PULL-DOWN SEARCH
alterparam dmain = 0
alterparam npu = 0
set code = 0
set weight = 32
repeat 6
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam npd = $trial
  reset
  op
  let r = v(pad)/abs(i(vterm))
  if r > $target
    set code = $trial
  end
  let half = $weight/2
  set weight = "$&half"
end
alterparam npd = $code
reset
op
let r = v(pad)/abs(i(vterm))
set rlow = "$&r"
let next = $code + 1
set next = "$&next"
alterparam npd = $next
reset
op
let r = v(pad)/abs(i(vterm))
set rhigh = "$&r"
set npd = $code
set rpd = $rlow
let error_low = abs($rlow - $target)
let error_high = abs($rhigh - $target)
if error_high < error_low
  set npd = $next
  set rpd = $rhigh
end

echo "npu = $npu"
echo "npd = $npd"
echo "rpu_ohm = $rpu"
echo "rpd_ohm = $rpd"

* POST-CURSOR SWEEP
* The four pad levels of each code go to ffe_sweep.txt, and ffe_post.py works out the
* de-emphasis and the monotonic steps from them.
alterparam force = 0
alterparam npu = $npu
alterparam npd = $npd
set p = 0
repeat 16
  alterparam nffe = $p
  alterparam dmain = 1
  alterparam dpost = 1
  reset
  op
  set full_high = "$&v(pad)"
  alterparam dpost = 0
  reset
  op
  set steady_high = "$&v(pad)"
  alterparam dmain = 0
  reset
  op
  set full_low = "$&v(pad)"
  alterparam dpost = 1
  reset
  op
  set steady_low = "$&v(pad)"
  echo "$p $full_high $steady_high $full_low $steady_low" >> ffe_sweep.txt
  let next = $p + 1
  set p = "$&next"
end
.endc
