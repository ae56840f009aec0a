calibration monitor: reference, filter, comparator and switch
.param mismatch_sigma=0.01
.param podlow={vddq*48/98} tcode=4n
.option method=gear noopiter

* SUPPLIES
vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}

* MONITOR
xmon pad zq zq zqref seldq 0 0 selref bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 clk out vddq vdd 0 monitor
cout out 0 2f

* POD DRIVER AT THE PAD
* 48 ohm driver in parallel with the 50 ohm termination to VDDQ
vdriver drive 0 pulse({podlow} {podlow} 0 15p 15p 1 2)
rdriver drive pad 24.5
cpad pad 0 200f

* STATIC INPUTS
vzq zq 0 {0.5*vddq}
vzqref zqref 0 {0.5*vddq}
vseldq seldq 0 0
vselref selref 0 {vdd}

* COMPARATOR CLOCK
vclock clockin 0 pulse(0 0 0 20p 20p 1 2)
rclock clockin clk 100

* CODE COUNTER
vbit0 bit0 0 pulse(0 {vdd} {0.5*tcode} 20p 20p {tcode-20p} {2*tcode})
vbit1 bit1 0 pulse(0 {vdd} {1.5*tcode} 20p 20p {2*tcode-20p} {4*tcode})
vbit2 bit2 0 pulse(0 {vdd} {3.5*tcode} 20p 20p {4*tcode-20p} {8*tcode})
vbit3 bit3 0 pulse(0 {vdd} {7.5*tcode} 20p 20p {8*tcode-20p} {16*tcode})
vbit4 bit4 0 pulse(0 {vdd} {15.5*tcode} 20p 20p {16*tcode-20p} {32*tcode})
vbit5 bit5 0 pulse(0 {vdd} {31.5*tcode} 20p 20p {32*tcode-20p} {64*tcode})
vbit6 bit6 0 pulse(0 {vdd} {63.5*tcode} 20p 20p {64*tcode-20p} {128*tcode})
vbit7 bit7 0 pulse(0 {vdd} {127.5*tcode} 20p 20p {128*tcode-20p} {256*tcode})
vbit8 bit8 0 pulse(0 {vdd} {255.5*tcode} 20p 20p {256*tcode-20p} {512*tcode})

* SWITCH ALONE
xtglow tglowa tglowb vdd 0 vdd 0 tgate
vtglow tglowa 0 {0.5*vddq}
vtglowdrop tglowa tglowb 1m
xtghigh tghigha tghighb vdd 0 vdd 0 tgate
vtghigh tghigha 0 {vddq}
vtghighdrop tghigha tghighb 1m

* PATH PROBE
* A current into the filter's first node, zero except in the path measurement at the end
itap 0 xmon.filter1 dc 0

.control
* Scalars are kept in the const plot, which every later analysis can read. Each analysis plot is
* read through {$data} and then destroyed.
let supply = 0
let supplyq = 0
let lsb = 0

* SWITCH ON-RESISTANCE
op
set data = $curplot
setplot const
let supply = {$data}.v(vdd)
let supplyq = {$data}.v(vddq)
let lsb = 0.6*supplyq/512
let ronlow = abs(1m/{$data}.i(vtglowdrop))
let ronhigh = abs(1m/{$data}.i(vtghighdrop))
destroy $data
echo "tg_ron_ohm = $&ronlow"
echo "tg_ron_ohm = $&ronhigh"

* REFERENCE, ONE CODE AT A TIME
* A code is held for 1.7 ns and 0.2 ns more for every bit that changes into it, and read 0.1 ns
* before the next. The ladder settles with a time constant of 0.26 ns at tt_25c and 0.37 ns at
* ss_105c and its glitch grows with the bits that change, so every level is within 0.02 LSB of a
* read 3.6 ns into a 4 ns code, and the sweep takes 1.07 us instead of 2.05 us.
let start = vector(512)
let reading = vector(512)
let time_now = 0
let code = 0
while code < 512
  let changed = 0
  if code gt 0
    let changed = 1
    let rest = code
    while rest - 2*floor(rest/2) eq 0
      let rest = rest/2
      let changed = changed + 1
    end
  end
  let hold = 1.7n + 0.2n*changed
  let start[code] = time_now
  let reading[code] = time_now + hold - 0.1n
  let time_now = time_now + hold
  let code = code + 1
end

* One waveform a bit, with 20 ps edges where the code changes the bit
compose weights values 1 2 4 8 16 32 64 128 256
let index = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let weight = weights[index]
  let toggles = floor(511/weight)
  let wave = vector(4*toggles + 2)*0
  let n = 1
  while n le toggles
    let code = n*weight
    let before = supply*(floor((code - 1)/weight) - 2*floor((code - 1)/(2*weight)))
    let wave[4*n - 2] = start[code]
    let wave[4*n - 1] = before
    let wave[4*n] = start[code] + 20p
    let wave[4*n + 1] = supply - before
    let n = n + 1
  end
  alter @vbit{$bit}[pwl] = wave
  let index = index + 1
end

* Keep the 0.1 ns step limit: with 0.2 ns the run stops on a bit edge with a timestep too small at tt and ff.
tran 0.1n $&time_now 0 0.1n
linearize v(xmon.ref)
set data = $curplot
let sampled = vector(512)
let code = 0
while code < 512
  let sampled[code] = v(xmon.ref)[floor(reading[code]/0.1n + 0.5)]
  let code = code + 1
end
setplot const
let level = {$data}.sampled
destroy all
let lsbdac = (level[511] - level[0])/511
let steps = level[1,511] - level[0,510]
let dnl = steps/lsbdac - 1
let inl = (level - level[0])/lsbdac - vector(512)
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let monotonic = 0
if vecmin(steps) gt 0
  let monotonic = 1
end
let lsbmv = 1000*lsbdac
let low = level[0]
let high = level[511]
echo "dac_lsb_mv = $&lsbmv"
echo "dac_low_v = $&low"
echo "dac_high_v = $&high"
echo "dac_dnl_max_lsb = $&dnlmax"
echo "dac_inl_max_lsb = $&inlmax"
echo "dac_monotonic = $&monotonic"
* every level, for the model's bit weights
let code = 0
while code < 512
  let value = level[code]
  echo "dac_level_v_c$&code = $&value"
  let code = code + 1
end

* FILTER, 0000 0000 THEN 1111 1100 FROM 1 NS
* The model's time constants are fitted from 4 ns to 64 ns, so the pattern runs to 64.5 ns.
let k = 0
while k < 9
  alter vbit$&k pulse = [ 0 0 0 20p 20p 1 2 ]
  let k = k + 1
end
alter vselref dc = 0
alter vseldq dc = $&supply
let podlow = supplyq*48/98
alter vdriver pulse = [ $&podlow $&supplyq 1n 15p 15p 360p 500p ]
tran 500p 64.5n 0 50p
linearize v(xmon.filter2)
* one sample a frame at the same phase, for the model's time constants
wrdata filter_frames.txt v(xmon.filter2)
destroy all

* FILTER SETTLING, A STEP TO THE PATTERN'S MEAN
* The filter and its switch are linear over the POD swing, so the frames settle as after a step to
* the pattern's mean, which needs no 15 ps edges every frame. The pattern is high for 360 ps and
* half of each 15 ps edge in every 500 ps frame. With its single edge the run takes a 0.5 ns step
* bound, which gives the settling time of a 0.1 ns bound at all three corners.
let podmean = podlow + 0.75*(supplyq - podlow)
alter vdriver pulse = [ $&podlow $&podmean 1n 15p 15p 1 2 ]
tran 500p 300n 0 0.5n
linearize v(xmon.filter2)
set frames = $curplot
setplot const
let framed = {$frames}.v(xmon.filter2)
destroy all

* RIPPLE, 1111 1100 FROM THE MEAN
* The pattern starts on a filter settled at its mean level. The start leaves a drift that decays with
* the filter's slower time constant, so the ripple is read over the last of 30 frames with the drift
* across that frame taken out as a straight line. It then agrees with 100 frames within 0.001 LSB.
let frames = 30
let wave = vector(8*frames + 4)
let wave[0] = 0
let wave[1] = podmean
let wave[2] = 0.5n
let wave[3] = podmean
let k = 0
while k < frames
  let start = 0.5n + k*500p
  let wave[8*k + 4] = start + 15p
  let wave[8*k + 5] = supplyq
  let wave[8*k + 6] = start + 375p
  let wave[8*k + 7] = supplyq
  let wave[8*k + 8] = start + 390p
  let wave[8*k + 9] = podlow
  let wave[8*k + 10] = start + 500p
  let wave[8*k + 11] = podlow
  let k = k + 1
end
alter @vdriver[pwl] = wave
let stop = 0.5n + frames*500p
let frame_start = stop - 500p
tran 500p $&stop 0 50p
meas tran frame_first find v(xmon.filter2) at=$&frame_start > /dev/null
meas tran frame_last find v(xmon.filter2) at=$&stop > /dev/null
let late = time ge frame_start
let detrended = v(xmon.filter2) - (time - frame_start)/500p*(frame_last - frame_first)
let ripple = (vecmax(detrended*late) - vecmin(detrended*late + 10*(1 - late)))/lsb
set data = $curplot
setplot const
let ripple = {$data}.ripple
destroy all

* Settling is judged once a frame, at the same phase of the frame, so the ripple does not count.
let count = length(framed)
let final = framed[count - 1]
let last = 0
let k = count - 1
while k > 0
  if abs(framed[k] - final) gt 0.1*lsb
    let last = k
    break
  end
  let k = k - 1
end
let settle = 1e9*(last*500p - 1n)
if last gt count - 100
  echo "error: the filter had not settled 50 ns before the end of the run"
end
echo "filter_ripple_lsb = $&ripple"
echo "filter_settle_ns = $&settle"

* COMPARATOR OFFSET AT CODE 130, THROUGH THE REFERENCE SWITCH
alter vseldq dc = 0
alter vselref dc = $&supply
alter vdriver pulse = [ $&podlow $&podlow 0 15p 15p 1 2 ]
alter vbit1 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
alter vbit7 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
* The operating point has settled both inputs, so the clock rises at 0.1 ns and the decision is read
* 0.5 ns later.
alter vclock pulse = [ 0 $&supply 0.1n 20p 20p 2n 4n ]
let reference = level[130]
let below = reference - 0.06
let above = reference + 0.06
let k = 0
while k < 12
  let input = (below + above)/2
  alter vzqref dc = $&input
  tran 2p 0.6n
  let decision = v(out)[length(v(out)) - 1]
  set data = $curplot
  setplot const
  let decision = {$data}.decision
  destroy $data
  if decision gt supply/2
    let above = input
  else
    let below = input
  end
  let k = k + 1
end
let trip = (below + above)/2
let offset = 1000*(trip - reference)
if abs(offset) gt 59
  echo "error: the comparator trip point lies outside the 60 mV search window"
end
echo "cmp_offset_mv = $&offset"

* DECISION TIME, CODES 129 AND 131 AROUND THE TRIP POINT
* Clock edges at 0.5, 2.5 and 4.5 ns: code 129 decides high, 131 low at 2.5 ns, 129 high again at
* 4.5 ns. Each code is set 0.4 ns after an edge, so the ladder has 1.6 ns to settle. The run ends
* 0.5 ns after the third edge, over twice the decision time at ss_105c.
alter vzqref dc = $&trip
alter vbit0 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
alter vbit1 pulse = [ 0 $&supply 0.9n 20p 20p 1.98n 4n ]
alter vclock pulse = [ 0 $&supply 0.5n 20p 20p 0.98n 2n ]
tran 2p 5n
let index = vector(length(time))
let half = supply/2
let settledlow = 0.1*supply
let settledhigh = 0.9*supply

let mask = (v(clk) gt half)*(time gt 2n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let secondedge = time[at - 1] + (half - v(clk)[at - 1])*(time[at] - time[at - 1])/(v(clk)[at] - v(clk)[at - 1])
let mask = (v(out) lt settledlow)*(time gt 2n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let outfall = time[at - 1] + (settledlow - v(out)[at - 1])*(time[at] - time[at - 1])/(v(out)[at] - v(out)[at - 1])

let mask = (v(clk) gt half)*(time gt 4n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let thirdedge = time[at - 1] + (half - v(clk)[at - 1])*(time[at] - time[at - 1])/(v(clk)[at] - v(clk)[at - 1])
let mask = (v(out) gt settledhigh)*(time gt 4n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let outrise = time[at - 1] + (settledhigh - v(out)[at - 1])*(time[at] - time[at - 1])/(v(out)[at] - v(out)[at - 1])

let window = (time gt 2.0n)*(time lt 2.4n)
let highbefore = vecmin(v(out)*window + (1 - window)*supply)
let window = (time gt 4.0n)*(time lt 4.4n)
let lowbefore = vecmax(v(out)*window)
if highbefore lt settledhigh
  echo "error: cmp_out was not high before the falling decision"
end
if lowbefore gt settledlow
  echo "error: cmp_out was not low before the rising decision"
end

let decision = 1e12*(outrise - thirdedge)
if outfall - secondedge gt outrise - thirdedge
  let decision = 1e12*(outfall - secondedge)
end
echo "cmp_decision_ps = $&decision"

* SWITCH AND SERIES RESISTOR AT THE POD LEVELS
* 100 nA into the filter through the DQ switch drops about 5 mV on the path. At DC no other
* current leaves the filter, but the open switches leak at the tap, so the path is the change of
* the drop over the change of the current.
alter vclock pulse = [ 0 0 0 20p 20p 1 2 ]
alter vselref dc = 0
alter vseldq dc = $&supply
let podlow = supplyq*48/98
foreach side 0 1
  if $side = 0
    alter vdriver pulse = [ $&podlow $&podlow 0 15p 15p 1 2 ]
  else
    alter vdriver pulse = [ $&supplyq $&supplyq 0 15p 15p 1 2 ]
  end
  alter itap dc = 0
  op
  let drop = v(xmon.filter1) - v(pad)
  set drop = "$&drop"
  destroy $curplot
  alter itap dc = 100n
  op
  let path = (v(xmon.filter1) - v(pad) - $drop)/100n
  if $side = 0
    echo "mon_path_ohm_low = $&path"
  else
    echo "mon_path_ohm_high = $&path"
  end
  destroy $curplot
end
.endc

.include build/spice/monitor.sp
