DQ and strobe delays a few mV either side of the core supply
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
.param supply_step=5m
.csparam supply={vdd}
.csparam step_size={supply_step}
.csparam pad_level={reference}
* Gmin stepping fails on this operating point after about ten times the iterations that source
* stepping then takes, so it is left out; where source stepping fails too, the run is repeated
* without this line.
.options gminsteps=0

* SUPPLIES
vsupply vdd 0 {vdd}
vquiet vddq 0 {vddq}
vterm vterm 0 {vddq}
vreference vref 0 {reference}
vlow low 0 0

* DQ PATH
* DCDL0 at code 32 from a bench phase through 100 ohm, the main 4:1 on its phase with the other
* phases low, the predriver at DCC code 8 and the driver at 40 units up and down with FFE off, into
* the local pads and 50 ohm
vclock clock_source 0 pulse(0 {vdd} 50p 15p 15p 500p 2n)
rclock clock_source ck_in 100
xdcdl ck_in ck0 low low low low low vdd vdd 0 dcdl6
xmain vdd vdd vdd vdd ck0 low low low main vdd 0 mux41
xpre main low low low vdd dp dn vdd 0 predrv_main
xdrv dp dn low low low low low vdd low vdd low low low vdd low vdd low low low low dq_pad vddq 0 vdd 0
+ dq_driver
xpad_dq dq_pad 0 pad_ctrl
xpad_dq_load dq_pad 0 pad_dram
rterm_dq dq_pad vterm 50

* STROBE PATH
* The strobe's 4:1 on the same phase, DCDL4 at code 64 and the DQ's predriver and driver cells
xsmux ck0 low low low dqs_ser dqs_ser_c vdd 0 strobe_mux
xdcdl4 dqs_ser dqs_dly low low low low low low vdd vdd 0 dcdl_strobe
xspre dqs_dly low low low vdd sdp sdn vdd 0 predrv_main
xsdrv sdp sdn low low low low low vdd low vdd low low low vdd low vdd low low low low dqs_pad vddq 0 vdd 0
+ dq_driver
xpad_dqs dqs_pad 0 pad_ctrl
xpad_dqs_load dqs_pad 0 pad_dram
rterm_dqs dqs_pad vterm 50

.control
* The core supply a step below and a step above its level. Each delay runs from a mid-level
* crossing of the bench phase (rising near 60 ps, falling near 570 ps) to the pad's next crossing
* of 0.75 VDDQ. A 2 ps step bound serves, because only the difference of two runs on the same
* edges is used.
foreach side 1 2
  if $side = 1
    let level = supply - step_size
  else
    let level = supply + step_size
  end
  alter vsupply dc = $&level
  tran 1p 1.1n 0 2p
  let half = level/2
  meas tran clock_rise when v(ck_in)=$&half rise=1 > /dev/null
  meas tran clock_fall when v(ck_in)=$&half fall=1 > /dev/null
  meas tran dq_rise when v(dq_pad)=$&pad_level cross=1 td=$&clock_rise > /dev/null
  meas tran dq_fall when v(dq_pad)=$&pad_level cross=1 td=$&clock_fall > /dev/null
  meas tran dqs_rise when v(dqs_pad)=$&pad_level cross=1 td=$&clock_rise > /dev/null
  meas tran dqs_fall when v(dqs_pad)=$&pad_level cross=1 td=$&clock_fall > /dev/null
  let delay_dq_rise_ps_$side = 1e12*(dq_rise - clock_rise)
  let delay_dq_fall_ps_$side = 1e12*(dq_fall - clock_fall)
  let delay_strobe_rise_ps_$side = 1e12*(dqs_rise - clock_rise)
  let delay_strobe_fall_ps_$side = 1e12*(dqs_fall - clock_fall)
  print delay_dq_rise_ps_$side delay_dq_fall_ps_$side delay_strobe_rise_ps_$side delay_strobe_fall_ps_$side
  reset
end
let supply_step_mv = 1000*step_size
print supply_step_mv
.endc
.end
