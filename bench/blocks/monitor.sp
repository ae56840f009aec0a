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

* REFERENCE, ONE CODE EVERY TCODE
* Keep the 0.1 ns step limit: with 0.2 ns the run stops on a bit edge with a timestep too small at tt and ff.
tran 0.4n 2048n 0 0.1n
linearize v(xmon.ref)
set data = $curplot
let sampled = vector(512)
let code = 0
while code < 512
  let sampled[code] = v(xmon.ref)[10*code + 4]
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
let k = 0
while k < 9
  alter vbit$&k pulse = [ 0 0 0 20p 20p 1 2 ]
  let k = k + 1
end
alter vselref dc = 0
alter vseldq dc = $&supply
let podlow = supplyq*48/98
alter vdriver pulse = [ $&podlow $&supplyq 1n 15p 15p 360p 500p ]
tran 500p 300n 0 50p
let late = time ge 295n
let ripple = (vecmax(v(xmon.filter2)*late) - vecmin(v(xmon.filter2)*late + (1 - late)))/lsb
set data = $curplot
linearize v(xmon.filter2)
set frames = $curplot
* one sample a frame at the same phase, for the model's time constants
wrdata filter_frames.txt v(xmon.filter2)
setplot const
let ripple = {$data}.ripple
let framed = {$frames}.v(xmon.filter2)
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
alter vclock pulse = [ 0 $&supply 0.2n 20p 20p 2n 4n ]
let reference = level[130]
let below = reference - 0.06
let above = reference + 0.06
let k = 0
while k < 12
  let input = (below + above)/2
  alter vzqref dc = $&input
  tran 2p 1n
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
* Clock edges at 1, 5 and 9 ns: code 129 decides high, 131 low at 5 ns, 129 high again at 9 ns.
alter vzqref dc = $&trip
alter vbit0 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
alter vbit1 pulse = [ 0 $&supply 3.5n 20p 20p 3.98n 8n ]
alter vclock pulse = [ 0 $&supply 1n 20p 20p 1.98n 4n ]
tran 2p 11n
let index = vector(length(time))
let half = supply/2
let settledlow = 0.1*supply
let settledhigh = 0.9*supply

let mask = (v(clk) gt half)*(time gt 4n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let secondedge = time[at - 1] + (half - v(clk)[at - 1])*(time[at] - time[at - 1])/(v(clk)[at] - v(clk)[at - 1])
let mask = (v(out) lt settledlow)*(time gt 4n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let outfall = time[at - 1] + (settledlow - v(out)[at - 1])*(time[at] - time[at - 1])/(v(out)[at] - v(out)[at - 1])

let mask = (v(clk) gt half)*(time gt 8n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let thirdedge = time[at - 1] + (half - v(clk)[at - 1])*(time[at] - time[at - 1])/(v(clk)[at] - v(clk)[at - 1])
let mask = (v(out) gt settledhigh)*(time gt 8n)
let at = vecmin(mask*index + (1 - mask)*1e9)
let outrise = time[at - 1] + (settledhigh - v(out)[at - 1])*(time[at] - time[at - 1])/(v(out)[at] - v(out)[at - 1])

let window = (time gt 4.5n)*(time lt 4.9n)
let highbefore = vecmin(v(out)*window + (1 - window)*supply)
let window = (time gt 8.5n)*(time lt 8.9n)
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
