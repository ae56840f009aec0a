DCDL0..3 and DCDL4 delay against code
.param mismatch_sigma=0.01

* SUPPLY
vsupply vdd 0 {vdd}

* QUADRATURE LINE
* One low pulse of the 4 GHz clock with 12 ps 10-90 edges, 55 % or 45 % of the period, after a settled high.
* The rising edge that ends it is timed and lands within 0.01 ps of the steady clock's.
vclock clock_source 0 pulse({vdd} 0 10p 15p 15p 122.5p 1n)
rclock clock_source clock_in 100
xquadrature clock_in clock_out c0 c1 c2 c3 c4 c5 vdd 0 dcdl6
cclock_load clock_out 0 10f
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* STROBE LINE
* 1010 at 16 Gb/s from the strobe mux, starting high. The first rising edge follows a full 62.5 ps low
* after a settled high, which times it within 0.1 ps of the steady 1010 and saves a period per run.
vstrobe strobe_source 0 pulse({vdd} 0 10p 15p 15p 47.5p 125p)
rstrobe strobe_source strobe_in 100
xstrobe strobe_in strobe_out s0 s1 s2 s3 s4 s5 s6 vdd 0 dcdl_strobe
cstrobe_load strobe_out 0 {3f+1f*wire}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0

.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}
* KLU: the default sparse solver spends most of a run factoring
.options klu

.control
save clock_in clock_out strobe_in strobe_out
let supply = 2*vhalf
let period = 250p
let missing = -1e3

* MEASURED CODES
* Each run sets one DCDL4 code and one DCDL0..3 code. Both tables are measured at the two ends of
* every block of 16 codes and are straight lines inside a block, so the carries into bit 4 and above
* fall between measured neighbours. Against runs of every code (seed 1) the lines stay within
* 0.11 ps of DCDL4 and 0.05 ps of DCDL0..3 at tt_25c and ss_105c, a fifth of an LSB or less.
* Codes 0 and 127 go first with a long window, and their delays size the windows of the rest. Only
* these two runs time the strobe line's second falling edge, for its high time: the high time grows
* steadily with the code (62.69 ps at code 0 to 63.82 ps at code 127 at tt_25c, seed 1).
compose codes4 values 0 127 15 16 31 32 47 48 63 64 79 80 95 96 111 112
* 45 % clock duty in the first eight runs, which give the DCDL0..3 table, and 55 % in the last eight
compose codes6 values 0 63 15 16 31 32 47 48 0 63 15 16 31 32 47 48
let runs = length(codes4)
let delay6 = vector(64)*0 + missing
let delay4 = vector(128)*0 + missing
let duty6 = vector(runs)*0 + missing
let edge6 = vector(runs)*0 + missing
let high4 = vector(2)*0 + missing
* 500 ps holds the strobe line's second falling edge at code 127 with 110 ps to spare at ss_105c
* (seed 1).
let window = 500p
let clock_window = 0
let delay = 0
let run = 0
let code = 0
let code6 = 0
let width = 0
let level = 0

repeat $&runs
  let code = codes4[run]
  let code6 = codes6[run]
  let width = 122.5p
  if run ge runs/2
    let width = 97.5p
  end
  alter @vclock[pulse] = [ $&supply 0 10p 15p 15p $&width 1n ]
  let level = supply*(floor(code6/1) - 2*floor(code6/2))
  alter vc0 dc = $&level
  let level = supply*(floor(code6/2) - 2*floor(code6/4))
  alter vc1 dc = $&level
  let level = supply*(floor(code6/4) - 2*floor(code6/8))
  alter vc2 dc = $&level
  let level = supply*(floor(code6/8) - 2*floor(code6/16))
  alter vc3 dc = $&level
  let level = supply*(floor(code6/16) - 2*floor(code6/32))
  alter vc4 dc = $&level
  let level = supply*(floor(code6/32) - 2*floor(code6/64))
  alter vc5 dc = $&level
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vs0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vs1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vs2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vs3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vs4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vs5 dc = $&level
  let level = supply*(floor(code/64) - 2*floor(code/128))
  alter vs6 dc = $&level
  * Later windows end 15 ps after the output edge that the straight line between the end codes
  * predicts. At seed 1 every timed edge lies 11.9 ps or more inside its window, the least at ff_0c.
  if run ge 2
    let window = 80p + 1e-12*(delay4[0] + (delay4[127] - delay4[0])*code/127) + 15p
    let clock_window = 32.5p + width + 1e-12*(delay6[0] + (delay6[63] - delay6[0])*code6/63) + 15p
    if clock_window gt window
      let window = clock_window
    end
  end
  * The OSDI devices give no truncation-error control, so the 1 ps step bound sets the accuracy.
  tran 1p $&window 0 1p

  * Results go to /dev/null so that only the figures below are printed.
  meas tran clock_in_rise when v(clock_in)=$&vhalf rise=1 > /dev/null
  meas tran clock_out_rise when v(clock_out)=$&vhalf rise=1 > /dev/null
  meas tran clock_out_fall when v(clock_out)=$&vhalf fall=1 > /dev/null
  meas tran rise_time trig v(clock_out) val=$&vlow rise=1 targ v(clock_out) val=$&vhigh rise=1 > /dev/null
  meas tran fall_time trig v(clock_out) val=$&vhigh fall=1 targ v(clock_out) val=$&vlow fall=1 > /dev/null
  meas tran strobe_in_rise when v(strobe_in)=$&vhalf rise=1 > /dev/null
  meas tran strobe_out_rise when v(strobe_out)=$&vhalf rise=1 > /dev/null
  if run lt 2
    meas tran strobe_out_fall when v(strobe_out)=$&vhalf fall=2 > /dev/null
    let high4[run] = 1e12*(strobe_out_fall - strobe_out_rise)
  end

  let delay = clock_out_rise - clock_in_rise
  if run lt runs/2
    let delay6[code6] = delay*1e12
  end
  let duty6[run] = 100 - (clock_out_rise - clock_out_fall)/period*100
  let edge6[run] = 1e12*max(rise_time, fall_time)
  let delay4[code] = 1e12*(strobe_out_rise - strobe_in_rise)
  destroy $curplot
  setplot const
  let run = run + 1
end

* TABLES, STRAIGHT INSIDE EACH BLOCK OF 16 CODES
let table6 = vector(64)*0
let code = 0
repeat 64
  let lower = 16*floor(code/16)
  let table6[code] = delay6[lower] + (delay6[lower + 15] - delay6[lower])*(code - lower)/15
  let code = code + 1
end
let table4 = vector(128)*0
let code = 0
repeat 128
  let lower = 16*floor(code/16)
  let table4[code] = delay4[lower] + (delay4[lower + 15] - delay4[lower])*(code - lower)/15
  let code = code + 1
end
if vecmin(table6) le 0 | vecmin(table4) le 0
  echo "Error: a delay table lacks a measured block end"
end

* QUADRATURE FIGURES
let code = 0
repeat 64
  let delay = table6[code]
  if code lt 10
    echo "dcdl_delay_ps_c0$&code = $&delay"
  else
    echo "dcdl_delay_ps_c$&code = $&delay"
  end
  let code = code + 1
end
* Steps and monotonicity are the table's, so inside a block they are the block's mean step.
let steps6 = table6[1,63] - table6[0,62]
let range6 = table6[63] - table6[0]
let step6_max = vecmax(abs(steps6))
let monotonic6 = vecmin(steps6) gt 0
let duty6_min = vecmin(duty6)
let duty6_max = vecmax(duty6)
let edge6_max = vecmax(edge6)
echo "dcdl_range_ps = $&range6"
echo "dcdl_step_max_ps = $&step6_max"
echo "dcdl_monotonic = $&monotonic6"
echo "dcdl_duty_min_pct = $&duty6_min"
echo "dcdl_duty_max_pct = $&duty6_max"
echo "dcdl_edge_max_ps = $&edge6_max"

* STROBE FIGURES
let code = 0
repeat 128
  let delay = table4[code]
  if code lt 10
    echo "dcdl4_delay_ps_c00$&code = $&delay"
  else
    if code lt 100
      echo "dcdl4_delay_ps_c0$&code = $&delay"
    else
      echo "dcdl4_delay_ps_c$&code = $&delay"
    end
  end
  let code = code + 1
end
let steps4 = table4[1,127] - table4[0,126]
let range4 = table4[127] - table4[0]
let step4_max = vecmax(abs(steps4))
let monotonic4 = vecmin(steps4) gt 0
* the high time's change from code 0 to code 127
let duty_change4 = abs(high4[1] - high4[0])
let high4_code0 = high4[0]
echo "dcdl4_range_ps = $&range4"
echo "dcdl4_step_max_ps = $&step4_max"
echo "dcdl4_monotonic = $&monotonic4"
echo "dcdl4_duty_change_ps = $&duty_change4"
echo "dcdl4_high_code0_ps = $&high4_code0"
.endc
.end
