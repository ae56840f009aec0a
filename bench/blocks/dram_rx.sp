DRAM receiver block measurement
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
.param dq_before={0.75*vddq} dq_after={0.75*vddq} step_time=1n dq_source_ohm=25
.include channel/pads.sp
.include build/spice/dram_rx.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {reference}

* STROBE AT THE PAD
* 8 GHz, about 140 mV peak to peak at the pad, from the 25 ohm Thevenin source of channel and termination
vstrobe strobe_source 0 sin({reference} 75m 8g 0 0)
rstrobe strobe_source dqs 25
xdqs_pad dqs 0 pad_dram

* DATA AT THE PAD
vdata data_source 0 pwl(0 {dq_before} {step_time} {dq_before} {step_time+1p} {dq_after})
rdata data_source dq {dq_source_ohm}
xdq_pad dq 0 pad_dram

* RECEIVER (its capture flip-flops load the slicers)
xrx dq dqs vref q_rise q_fall vdd 0 dram_rx

* OPERATING POINT
* With the strobe at VREF the strobe receiver's output latch has two stable operating points and a
* metastable one. Without a hold the solver picked among them run by run (gmin stepping fails after
* about 4000 iterations at tt_25c, source stepping then finds a stable state, and at ss_105c gmin
* stepping ends on the metastable point), and a run from another state moves the third clock edge
* by up to 0.1 ps and the sampling instant by up to 0.25 ps. The latch is held in the state that a
* rising first strobe edge expects (clock_rise low) while the operating point is solved, so every
* run starts the same. The plain Newton pass fails on every run's operating point after 100
* iterations, so it is skipped, and gmin stepping alone then takes about 60.
.ic v(xrx.xstrobe.mid_p)={vdd} v(xrx.xstrobe.mid_n)=0
.option noopiter

.control
save v(vdd) v(vref) v(dq) v(dqs) v(q_rise) v(q_fall) v(xrx.clock_rise) v(xrx.clock_fall)
save v(xrx.xstrobe.amp_n) v(xrx.xstrobe.rise) v(xrx.xstrobe.mid_p)

* REFERENCE RUN
* The strobe starts at VREF, so the receiver starts balanced. Its delay still drifts by about
* 1 ps over the first five periods as the coupling capacitors settle, so it is taken later.
* A 1 ps step moves the delay by 0.03 ps and the offsets by 0.03 mV against 0.5 ps.
* The receiver's inner nodes are written for its stages' edge slopes.
tran 1p 1.2n
set wr_singlescale
wrdata receiver_edges.txt v(xrx.xstrobe.amp_n) v(xrx.xstrobe.rise) v(xrx.xstrobe.mid_p) v(xrx.clock_rise)
meas tran supply avg v(vdd) > /dev/null
meas tran level avg v(vref) > /dev/null
let half = supply/2
set half_value = "$&half"
set reference_value = "$&level"
let delay = 0
let from = 0.6n
repeat 4
  unlet pad_up clock_up
  meas tran pad_up when v(dqs)=$&level rise=1 td=$&from > /dev/null
  meas tran clock_up when v(xrx.clock_rise)=$&half rise=1 td=$&pad_up > /dev/null
  let delay = delay + clock_up - pad_up
  let from = pad_up + 60p
end
let rx_delay_ps = 1e12*delay/4

* kickback onto the data pad
meas tran dq_max max v(dq) from=0.3n > /dev/null
meas tran dq_min min v(dq) from=0.3n > /dev/null
let slicer_kickback_mv = 1000*(dq_max - dq_min)

* decisions below on the third edge of each slicer clock
* The rise slicer's output latch holds its decision until the next edge, 125 ps on, so runs that
* read only the rise slicer stop 61 ps after its edge.
meas tran edge when v(xrx.clock_rise)=$&half rise=1 td=0.25n > /dev/null
meas tran edge_fall when v(xrx.clock_fall)=$&half rise=1 td=$&edge > /dev/null
set edge_value = "$&edge"
set edge_fall_value = "$&edge_fall"
let stop = edge_fall + 60p
set stop_time = "$&stop"
let stop = edge + 61p
set rise_stop = "$&stop"
print rx_delay_ps slicer_kickback_mv
destroy all

* OFFSET
* Bisection on the data level, the rise slicer deciding before a step and the fall slicer after it
set low_rise = -0.03
set high_rise = 0.03
set low_fall = -0.03
set high_fall = 0.03
let step = $edge_value + 30p
alterparam step_time = $&step
repeat 7
  let try_rise = ($low_rise + $high_rise)/2
  let try_fall = ($low_fall + $high_fall)/2
  set try_rise_value = "$&try_rise"
  set try_fall_value = "$&try_fall"
  let level_rise = $reference_value + try_rise
  let level_fall = $reference_value + try_fall
  alterparam dq_before = $&level_rise
  alterparam dq_after = $&level_fall
  reset
  tran 1p $stop_time
  let read_rise = $edge_value + 110p
  let read_fall = $edge_fall_value + 58p
  unlet decision_rise decision_fall
  meas tran decision_rise find v(q_rise) at=$&read_rise > /dev/null
  meas tran decision_fall find v(q_fall) at=$&read_fall > /dev/null
  if decision_rise > $half_value
    set high_rise = "$try_rise_value"
  else
    set low_rise = "$try_rise_value"
  end
  if decision_fall > $half_value
    set high_fall = "$try_fall_value"
  else
    set low_fall = "$try_fall_value"
  end
  destroy all
end
if $low_rise = -0.03 | $low_fall = -0.03 | $high_rise = 0.03 | $high_fall = 0.03
  echo "Error: a slicer offset lies outside the 30 mV search range"
end
let slicer_offset_mv = 1000*($low_rise + $high_rise)/2
let slicer_fall_offset_mv = 1000*($low_fall + $high_fall)/2
set offset_value = "$&slicer_offset_mv"
print slicer_offset_mv slicer_fall_offset_mv

* SAMPLING INSTANT AND APERTURE
* A step from VREF + offset - low to VREF + offset + high, swept in time against the rise
* slicer's clock edge, flips the decision where the fraction high/(low + high) of the slicer's
* sampling weight lies before the step. Equal parts give the sampling instant, 9:1 and 1:9 give
* the 10 % and 90 % points of the aperture. A 1 ohm source keeps the pad edge near 1 ps.
* Eight runs bracket the instant to 0.06 ps from -4 to 12 ps after the clock edge, and the 10 % and
* 90 % points to 0.04 ps within 10 ps of the instant. The 10 % and 90 % points take a 0.75 ps step:
* at 1 ps they move by 0.06 ps against 0.5 ps, at 0.75 ps by 0.02 ps.
* Seed 1 at the three corners and seeds 10 and 14 at ss_105c put the instant 2.8 to 5.4 ps after
* the edge and both points within 3.3 ps of it under the local-net wire estimate. With a wire for each
* load pin, the 10 % point at ss_105c and wire=2 lay more than 5 ps ahead of the instant. A point
* outside its bracket is reported as an error.
alterparam dq_source_ohm = 1
set instants = ( )
foreach point 50 10 90
  let high_part = 50m*$point/100
  let level_before = $reference_value + $offset_value*1m - (50m - high_part)
  let level_after = $reference_value + $offset_value*1m + high_part
  alterparam dq_before = $&level_before
  alterparam dq_after = $&level_after
  if $point = 50
    set early = "-4p"
    set late = "12p"
    set time_step = "1p"
  else
    set time_step = "0.75p"
    if $point = 10
      let bound = $middle - 10p
      set early = "$&bound"
      set late = "$middle"
    else
      let bound = $middle + 10p
      set early = "$middle"
      set late = "$&bound"
    end
  end
  set first_early = "$early"
  set first_late = "$late"
  repeat 8
    let try = ($early + $late)/2
    set try_value = "$&try"
    let step = $edge_value + try - 0.5p
    alterparam step_time = $&step
    reset
    tran $time_step $rise_stop
    let read_rise = $edge_value + 60p
    unlet decision
    meas tran decision find v(q_rise) at=$&read_rise > /dev/null
    if decision > $half_value
      set early = "$try_value"
    else
      set late = "$try_value"
    end
    destroy all
  end
  if $early = $first_early
    echo "Error: the $point % point lies before the search window"
  end
  if $late = $first_late
    echo "Error: the $point % point lies after the search window"
  end
  let instant = ($early + $late)/2
  set instants = ( $instants "$&instant" )
  if $point = 50
    set middle = "$&instant"
  end
end
let slicer_sample_ps = 1e12*$instants[1]
let slicer_aperture_ps = 1e12*($instants[3] - $instants[2])
print slicer_sample_ps slicer_aperture_ps

* CLOCK TO Q
* 10 mV beyond the offset after a decision of the other sign, each way, through the 25 ohm source
alterparam dq_source_ohm = 25
let step = $edge_value - 60p
alterparam step_time = $&step
set delays = ( )
foreach sign 1 -1
  let level_before = $reference_value + $offset_value*1m - $sign*10m
  let level_after = $reference_value + $offset_value*1m + $sign*10m
  alterparam dq_before = $&level_before
  alterparam dq_after = $&level_after
  reset
  tran 1p $rise_stop
  unlet output_edge
  meas tran output_edge when v(q_rise)=$half_value cross=1 td=$edge_value > /dev/null
  let delay = output_edge - $edge_value
  set delays = ( $delays "$&delay" )
  destroy all
end
let slicer_clk_q_ps = 1e12*max($delays[1], $delays[2])
print slicer_clk_q_ps
.endc
