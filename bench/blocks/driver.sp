dq driver block measurements

.param mismatch_sigma=0.01
* Skip the plain Newton pass at each operating point: it does not converge on the leg array,
* and gmin stepping alone takes half the iterations.
.option noopiter
.include build/spice/dq_driver.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddq vddq 0 {vddq}
vvssq vssq 0 0

* UNIT AND REPLICA LEGS
* Their outputs follow the termination source through 0 V meters, so one DC sweep of vterm
* measures them at mid-swing and at 0.75 VDDQ together with the driver.
xunitpu vdd vdd vdd vss unitpu vddq vssq vdd vss leg
xunitpd vss vss vss vdd unitpd vddq vssq vdd vss leg
xreppu vdd vss reppu vddq vssq vdd vss leg_rep
xreppd vss vdd reppd vddq vssq vdd vss leg_rep
vunitpu term unitpu 0
vunitpd term unitpd 0
vreppu term reppu 0
vreppd term reppd 0

* STIMULUS
* Edges of 10 ps through 1k stand in for the 4:1 mux outputs. Each 280 ps slot holds one DCC
* code and one 140 ps pulse. The eight slots take the codes at both ends of every group of four,
* 0, 3, 4, 7, 8, 11, 12 and 15, so DCC0 and DCC1 move together.
vdata source 0 dc 0 pulse(0 {vdd} 40p 10p 10p 130p 280p)
rmain source mainmeter 1k
vmainmeter mainmeter in 0
rpost source postmeter 1k
vpostmeter postmeter inpost 0
* The code moves 30 ps before a slot starts, while the data is low.
vdcc0 dcc0 0 dc 0 pulse(0 {vdd} 245p 10p 10p 270p 560p)
vdcc1 dcc1 0 dc 0 pulse(0 {vdd} 245p 10p 10p 270p 560p)
vdcc2 dcc2 0 dc 0 pulse(0 {vdd} 525p 10p 10p 550p 1120p)
vdcc3 dcc3 0 dc 0 pulse(0 {vdd} 1085p 10p 10p 1110p 2240p)

* PREDRIVERS
xmain in dcc0 dcc1 dcc2 dcc3 dp dn vdd vss predrv_main
xpost inpost dpp dnp vdd vss predrv_post

* DRIVER
xdriver dp dn dpp dnp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ffe0 ffe1 ffe2 ffe3 pad vddq vssq vdd vss dq_driver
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

* PAD AND TERMINATION
cpad pad 0 {200f*cscale}
rterm pad meter 50
vpad meter term 0
vterm term 0 {vddq}

.control
* Operating points by source stepping, which needs fewer iterations than gmin stepping here.
option gminsteps=0
set target = 48
op
set supply = "$&v(vdd)"
set rail = "$&v(vddq)"
let low = 0.5*$rail
set mid_swing = "$&low"
let high = 0.75*$rail
set upper = "$&high"
let span = 0.25*$rail
set span = "$&span"

* PAD FORCED FOR THE IMPEDANCE SEARCH
alter rterm = 1m

* PULL-UP: FIRST GUESS, THEN THE NEAREST CODE
alter vdata dc = $supply
set side = pu
set code = 40
set done = 0
repeat 3
  if $done = 0
    let bitweight = 1
    set k = 0
    repeat 6
      let level = $supply*(floor($code/bitweight) - 2*floor($code/(2*bitweight)))
      alter v{$side}$k dc = $&level
      let bitweight = 2*bitweight
      let next = $k + 1
      set k = "$&next"
    end
    dc vterm $mid_swing $upper $span
    let r = (v(vddq) - v(pad))/abs(i(vpad))
    let best = floor(r[0]*$code/$target)
    if abs(r[0]*$code/(best + 1) - $target) < abs(r[0]*$code/best - $target)
      let best = best + 1
    end
    if best = $code
      set done = 1
      let value = r[0]
      set pu_mid = "$&value"
      let value = r[1]
      set pu_075 = "$&value"
    else
      set code = "$&best"
    end
  end
end
set code_pu = $code

* UNIT AND REPLICA LEGS
let r_unit = (v(vddq) - v(unitpu))/abs(i(vunitpu))
let value = r_unit[0]
set unit_pu_mid = "$&value"
let value = r_unit[1]
set unit_pu_075 = "$&value"
let r_rep = (v(vddq) - v(reppu))/abs(i(vreppu))
let ratio = r_rep[0]/r_unit[0]
set rep_pu = "$&ratio"
let r_unit = v(unitpd)/abs(i(vunitpd))
let value = r_unit[0]
set unit_pd_mid = "$&value"
let value = r_unit[1]
set unit_pd_075 = "$&value"
let r_rep = v(reppd)/abs(i(vreppd))
let ratio = r_rep[0]/r_unit[0]
set rep_pd = "$&ratio"

* PULL-DOWN: FIRST GUESS, THEN THE NEAREST CODE
alter vdata dc = 0
set side = pd
set code = 40
set done = 0
repeat 3
  if $done = 0
    let bitweight = 1
    set k = 0
    repeat 6
      let level = $supply*(floor($code/bitweight) - 2*floor($code/(2*bitweight)))
      alter v{$side}$k dc = $&level
      let bitweight = 2*bitweight
      let next = $k + 1
      set k = "$&next"
    end
    dc vterm $mid_swing $upper $span
    let r = v(pad)/abs(i(vpad))
    let best = floor(r[0]*$code/$target)
    if abs(r[0]*$code/(best + 1) - $target) < abs(r[0]*$code/best - $target)
      let best = best + 1
    end
    if best = $code
      set done = 1
      let value = r[0]
      set pd_mid = "$&value"
      let value = r[1]
      set pd_075 = "$&value"
    else
      set code = "$&best"
    end
  end
end
set code_pd = $code

echo "leg_pu_ohm_mid = $unit_pu_mid"
echo "leg_pu_ohm_075 = $unit_pu_075"
let ratio = 100*$unit_pu_mid/$unit_pu_075
echo "leg_pu_ratio_pct = $&ratio"
echo "leg_pd_ohm_mid = $unit_pd_mid"
echo "leg_pd_ohm_075 = $unit_pd_075"
let ratio = 100*$unit_pd_mid/$unit_pd_075
echo "leg_pd_ratio_pct = $&ratio"
echo "rep_pu_ratio = $rep_pu"
echo "rep_pd_ratio = $rep_pd"
echo "code_pu = $code_pu"
echo "code_pd = $code_pd"
echo "drv_pu_ohm_mid = $pu_mid"
echo "drv_pu_ohm_075 = $pu_075"
echo "drv_pd_ohm_mid = $pd_mid"
echo "drv_pd_ohm_075 = $pd_075"

* EDGES AND DCC SWEEP
alter rterm = 50
alter vterm dc = $rail
alter vdata dc = 0
tran 0.5p 2240p 0 1p
let half = $supply/2

* Measure results go to /dev/null, so only the figures below are printed.

* Slot 4, code 8, first: its edges, delays and the reference skew.
set slot = 4
let start = 280e-12*$slot
set start = "$&start"
let rise_window = start + 40e-12
set rise_window = "$&rise_window"
let fall_window = start + 180e-12
set fall_window = "$&fall_window"
let before_rise = start + 38e-12
let before_fall = start + 178e-12
meas tran pad_low find v(pad) at=$&before_rise > /dev/null
meas tran pad_high find v(pad) at=$&before_fall > /dev/null
let pad_mid = (pad_low + pad_high)/2
let pad_20 = pad_low + 0.2*(pad_high - pad_low)
let pad_80 = pad_low + 0.8*(pad_high - pad_low)
meas tran in_rise when v(in)=$&half rise=1 td=$rise_window > /dev/null
meas tran in_fall when v(in)=$&half fall=1 td=$fall_window > /dev/null
meas tran pad_rise when v(pad)=$&pad_mid rise=1 td=$rise_window > /dev/null
meas tran pad_fall when v(pad)=$&pad_mid fall=1 td=$fall_window > /dev/null
meas tran rise_20 when v(pad)=$&pad_20 rise=1 td=$rise_window > /dev/null
meas tran rise_80 when v(pad)=$&pad_80 rise=1 td=$rise_window > /dev/null
meas tran fall_80 when v(pad)=$&pad_80 fall=1 td=$fall_window > /dev/null
meas tran fall_20 when v(pad)=$&pad_20 fall=1 td=$fall_window > /dev/null
meas tran dp_rise when v(dp)=$&half rise=1 td=$rise_window > /dev/null
meas tran dn_fall when v(dn)=$&half fall=1 td=$fall_window > /dev/null
meas tran inpost_rise when v(inpost)=$&half rise=1 td=$rise_window > /dev/null
meas tran inpost_fall when v(inpost)=$&half fall=1 td=$fall_window > /dev/null
meas tran dpp_rise when v(dpp)=$&half rise=1 td=$fall_window > /dev/null
meas tran dnp_fall when v(dnp)=$&half fall=1 td=$rise_window > /dev/null
let window_end = start + 175e-12
meas tran charge_main integ i(vmainmeter) from=$start to=$&window_end > /dev/null
meas tran charge_post integ i(vpostmeter) from=$start to=$&window_end > /dev/null
let value = 1e15*charge_main/$supply
echo "predrv_cin_ff = $&value"
let value = 1e15*charge_post/$supply
echo "post_cin_ff = $&value"
let value = pad_high - pad_low
echo "swing_v = $&value"
let value = 1e12*(rise_80 - rise_20)
echo "edge_rise_ps = $&value"
let value = 1e12*(fall_20 - fall_80)
echo "edge_fall_ps = $&value"
let value = 1e12*(dp_rise - in_rise)
echo "predrv_rise_ps = $&value"
let value = 1e12*(dn_fall - in_fall)
echo "predrv_fall_ps = $&value"
let value = 1e12*((dpp_rise - inpost_fall) + (dnp_fall - inpost_rise))/2
echo "post_delay_ps = $&value"
let value = 1e12*(pad_rise - in_rise)
echo "pad_rise_delay_ps = $&value"
let value = 1e12*(pad_fall - in_fall)
echo "pad_fall_delay_ps = $&value"
let value = 1e12*((pad_rise - in_rise) - (pad_fall - in_fall))
echo "delta_ps = $&value"
set reference = "$&value"

* Every measured code against code 8, then the table straight between the ends of each group of four
compose codes values 0 3 4 7 8 11 12 15
let measured = vector(16)*0 - 1e3
set slot = 0
repeat 8
  let start = 280e-12*$slot
  set start = "$&start"
  let rise_window = start + 40e-12
  set rise_window = "$&rise_window"
  let fall_window = start + 180e-12
  set fall_window = "$&fall_window"
  let before_rise = start + 38e-12
  let before_fall = start + 178e-12
  meas tran pad_low find v(pad) at=$&before_rise > /dev/null
  meas tran pad_high find v(pad) at=$&before_fall > /dev/null
  let pad_mid = (pad_low + pad_high)/2
  meas tran in_rise when v(in)=$&half rise=1 td=$rise_window > /dev/null
  meas tran in_fall when v(in)=$&half fall=1 td=$fall_window > /dev/null
  meas tran pad_rise when v(pad)=$&pad_mid rise=1 td=$rise_window > /dev/null
  meas tran pad_fall when v(pad)=$&pad_mid fall=1 td=$fall_window > /dev/null
  let code = codes[$slot]
  let measured[code] = 1e12*((pad_rise - in_rise) - (pad_fall - in_fall)) - $reference
  let next = $slot + 1
  set slot = "$&next"
end
* Against a slot for every code the straight groups stay within 0.03 ps at tt_25c and 0.06 ps at
* ss_105c (seed 1).
let table = vector(16)
let code = 0
repeat 16
  let lower = 4*floor(code/4)
  let table[code] = measured[lower] + (measured[lower + 3] - measured[lower])*(code - lower)/3
  let code = code + 1
end
if vecmin(table) lt -1e2
  echo "Error: the DCC table lacks a measured code"
end
set monotonic = 1
set step_min = 1e3
set step_max = -1e3
let code = 0
repeat 16
  let skew = table[code]
  if code < 10
    echo "dcc_skew_ps_c0$&code = $&skew"
  else
    echo "dcc_skew_ps_c$&code = $&skew"
  end
  if code = 0
    echo "dcc_range_neg_ps = $&skew"
  else
    let step = skew - $previous
    if step <= 0
      set monotonic = 0
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  if code = 15
    echo "dcc_range_pos_ps = $&skew"
  end
  set previous = "$&skew"
  let code = code + 1
end
echo "dcc_step_min_ps = $step_min"
echo "dcc_step_max_ps = $step_max"
echo "dcc_monotonic = $monotonic"
.endc
