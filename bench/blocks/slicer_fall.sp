DRAM receiver on the falling strobe edge and the falling-edge slicer
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
.param dq_before={0.75*vddq} dq_after={0.75*vddq} step_time=1n dq_source_ohm=25
.csparam offset_fall_mv={fall_offset_mv}

* The generator sets fall_offset_mv, the falling-edge slicer's offset from the dram_rx deck.
* Every instance is as in that deck, so under the same seed the receiver draws the same mismatch.

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {reference}

* STROBE AT THE PAD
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
* The strobe receiver's latch is held as in the dram_rx deck while the operating point is solved,
* and gmin stepping starts at once.
.ic v(xrx.xstrobe.mid_p)={vdd} v(xrx.xstrobe.mid_n)=0
.option noopiter

.control
save v(vdd) v(vref) v(dq) v(dqs) v(q_rise) v(q_fall) v(xrx.clock_rise) v(xrx.clock_fall)

* RECEIVER DELAY OF EACH STROBE EDGE
* Taken after 0.6 ns, once the coupling capacitors have settled, over four periods
tran 1p 1.2n
meas tran supply avg v(vdd) > /dev/null
meas tran level avg v(vref) > /dev/null
let half = supply/2
set half_value = "$&half"
set reference_value = "$&level"
let rise_delay = 0
let fall_delay = 0
let from = 0.6n
repeat 4
  unlet pad_up clock_up pad_down clock_down
  meas tran pad_up when v(dqs)=$&level rise=1 td=$&from > /dev/null
  meas tran clock_up when v(xrx.clock_rise)=$&half rise=1 td=$&pad_up > /dev/null
  meas tran pad_down when v(dqs)=$&level fall=1 td=$&pad_up > /dev/null
  meas tran clock_down when v(xrx.clock_fall)=$&half rise=1 td=$&pad_down > /dev/null
  let rise_delay = rise_delay + clock_up - pad_up
  let fall_delay = fall_delay + clock_down - pad_down
  let from = pad_up + 60p
end
let rx_rise_delay_ps = 1e12*rise_delay/4
let rx_fall_delay_ps = 1e12*fall_delay/4
print rx_rise_delay_ps rx_fall_delay_ps

* the falling-edge slicer's third clock edge
meas tran edge when v(xrx.clock_rise)=$&half rise=1 td=0.25n > /dev/null
meas tran edge_fall when v(xrx.clock_fall)=$&half rise=1 td=$&edge > /dev/null
set edge_fall_value = "$&edge_fall"
let stop = edge_fall + 60p
set stop_time = "$&stop"
destroy all

* SAMPLING INSTANT AND APERTURE OF THE FALLING-EDGE SLICER
* The search of the dram_rx deck, on this slicer's clock and output: a step from
* VREF + offset - low to VREF + offset + high flips the decision where the fraction high/(low + high)
* of the sampling weight lies before the step. The steps and brackets are those of the dram_rx deck.
alterparam dq_source_ohm = 1
set offset_value = "$&offset_fall_mv"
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
      let bound = $middle - 5p
      set early = "$&bound"
      set late = "$middle"
    else
      let bound = $middle + 5p
      set early = "$middle"
      set late = "$&bound"
    end
  end
  set first_early = "$early"
  set first_late = "$late"
  repeat 7
    let try = ($early + $late)/2
    set try_value = "$&try"
    let step = $edge_fall_value + try - 0.5p
    alterparam step_time = $&step
    reset
    tran $time_step $stop_time
    let read_fall = $edge_fall_value + 58p
    unlet decision
    meas tran decision find v(q_fall) at=$&read_fall > /dev/null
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
let slicer_fall_sample_ps = 1e12*$instants[1]
let slicer_fall_aperture_ps = 1e12*($instants[3] - $instants[2])
print slicer_fall_sample_ps slicer_fall_aperture_ps
.endc
