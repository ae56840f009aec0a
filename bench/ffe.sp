ffe de-emphasis of the dq driver into 50 ohm to vddq

.param mismatch_sigma=0.01
* Skip the plain Newton pass at each operating point: it does not converge on the leg array,
* and gmin stepping alone takes half the iterations.
.option noopiter
.param mainpu=40 mainpd=40 post=0 dmain=1 dpost=1 force=0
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
vpu0 pu0 0 {vdd*bit(mainpu,1)}
vpu1 pu1 0 {vdd*bit(mainpu,2)}
vpu2 pu2 0 {vdd*bit(mainpu,4)}
vpu3 pu3 0 {vdd*bit(mainpu,8)}
vpu4 pu4 0 {vdd*bit(mainpu,16)}
vpu5 pu5 0 {vdd*bit(mainpu,32)}
vpd0 pd0 0 {vdd*bit(mainpd,1)}
vpd1 pd1 0 {vdd*bit(mainpd,2)}
vpd2 pd2 0 {vdd*bit(mainpd,4)}
vpd3 pd3 0 {vdd*bit(mainpd,8)}
vpd4 pd4 0 {vdd*bit(mainpd,16)}
vpd5 pd5 0 {vdd*bit(mainpd,32)}
vffe0 ffe0 0 {vdd*bit(post,1)}
vffe1 ffe1 0 {vdd*bit(post,2)}
vffe2 ffe2 0 {vdd*bit(post,4)}
vffe3 ffe3 0 {vdd*bit(post,8)}

* PAD AND TERMINATION
* With force = 1 the termination becomes a stiff source at 0.75 VDDQ for the impedance search.
cpad pad 0 {200f*cscale}
rterm pad term {force*1m + (1-force)*50}
vterm term 0 {force*0.75*vddq + (1-force)*vddq}

.control
* The logic's DQ driver codes for every ZQ code and FFE setting: post9_main[40] is the main code
* and post9_ffe[40] the post-cursor code that it outputs for ZQ code 40 with FFE_P 9.
.include build/rtl/driver_codes.inc

* The sweep file is started afresh, so a run that stops early leaves it short, never an old one whole.
echo "p full_high steady_high full_low steady_low" > ffe_sweep.txt
set target = 48

* PULL-UP SEARCH
* Each trial is a ZQ code, and the driver takes the logic's codes for it with FFE off.
alterparam force = 1
alterparam dmain = 1
let driver_pd = post0_main[0]
alterparam mainpd = $&driver_pd
set code = 0
set weight = 32
repeat 6
  let trial = $code + $weight
  set trial = "$&trial"
  let driver_pu = post0_main[$trial]
  alterparam mainpu = $&driver_pu
  reset
  op
  let r = (v(vddq) - v(pad))/abs(i(vterm))
  if r > $target
    set code = $trial
  end
  let half = $weight/2
  set weight = "$&half"
end
let driver_pu = post0_main[$code]
alterparam mainpu = $&driver_pu
reset
op
let r = (v(vddq) - v(pad))/abs(i(vterm))
set rlow = "$&r"
let next = $code + 1
set next = "$&next"
let driver_pu = post0_main[$next]
alterparam mainpu = $&driver_pu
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
let driver_pu = post0_main[0]
alterparam mainpu = $&driver_pu
set code = 0
set weight = 32
repeat 6
  let trial = $code + $weight
  set trial = "$&trial"
  let driver_pd = post0_main[$trial]
  alterparam mainpd = $&driver_pd
  reset
  op
  let r = v(pad)/abs(i(vterm))
  if r > $target
    set code = $trial
  end
  let half = $weight/2
  set weight = "$&half"
end
let driver_pd = post0_main[$code]
alterparam mainpd = $&driver_pd
reset
op
let r = v(pad)/abs(i(vterm))
set rlow = "$&r"
let next = $code + 1
set next = "$&next"
let driver_pd = post0_main[$next]
alterparam mainpd = $&driver_pd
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
* At each FFE_P the driver takes the logic's codes for the ZQ codes found. The four pad levels of
* each setting go to ffe_sweep.txt, and ffe_post.py works out the de-emphasis and the monotonic
* steps from them.
alterparam force = 0
set p = 0
repeat 16
  let driver_pu = post{$p}_main[$npu]
  let driver_pd = post{$p}_main[$npd]
  let driver_post = post{$p}_ffe[$npu]
  alterparam mainpu = $&driver_pu
  alterparam mainpd = $&driver_pd
  alterparam post = $&driver_post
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
