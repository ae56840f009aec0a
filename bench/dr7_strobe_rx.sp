DR7 strobe receiver on the channel's strobe waveform
.param mismatch_sigma=0.01
.include channel/pads.sp
.include channel/strobe_channel.sp
.include build/spice/dram_rx.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vtermination vddq_term 0 {vddq}
vreference vref 0 {0.75*vddq}

* STROBE SOURCE
* 1010 at 16 Gb/s between the on-die rails, 12 ps 10-90 % edges. It starts from mid-rail so that
* the operating point holds the mean current, because the skin branches of the channel settle
* with a time constant of about 5 ns.
vstrobe strobe_source 0 pwl(0 {vddq/2} 20p {vddq/2} 27.5p {vddq} 82.5p {vddq} 97.5p 0 145p 0
+ 160p {vddq} 207.5p {vddq} 222.5p 0 270p 0) r=145p
rstrobe strobe_source strobe_near 48

* CHANNEL AND DRAM PAD
xnear_pad strobe_near 0 pad_ctrl
xchannel strobe_near strobe_pad 0 strobe_channel
xdram_pad strobe_pad 0 pad_dram
rtermination strobe_pad vddq_term 50

* RECEIVER
* The slicers compare a steady POD high level, so they fire every cycle as in use.
vdata dq_source 0 {vddq}
rdata dq_source dq 25
xdram_pad_dq dq 0 pad_dram
xrx dq strobe_pad vref q_rise q_fall vdd 0 dram_rx

* WIRE ON THE NETS INTO THE RECEIVER
* 0.15 fF a load pin inside dram_rx (build/spice/pins.txt), as the lane's deck adds them
cwire_dq dq 0 {0.15f*wire*2}
cwire_strobe strobe_pad 0 {0.15f*wire*1}
cwire_vref vref 0 {0.15f*wire*3}
cwire_rise q_rise 0 {0.15f*wire*2}
cwire_fall q_fall 0 {0.15f*wire*2}

* OPERATING POINT
* With the strobe source at mid-rail the receiver's output latch sits at its metastable point, and
* its clocks then leave the capture flip-flops' pass gates half on against the slicers' latches: at
* ss_105c and 0 C no search found an operating point. The latch is held as a rising strobe edge
* expects while the operating points are solved, and the plain Newton pass is skipped.
.nodeset v(xrx.xstrobe.mid_p)={vdd} v(xrx.xstrobe.mid_n)=0
.ic v(xrx.xstrobe.mid_p)={vdd} v(xrx.xstrobe.mid_n)=0
.option noopiter

.control
* VREF at the mean of the DC levels, which is the pad's operating point with the source at mid-rail
op
let reference = v(strobe_pad)
set reference_value = "$&reference"
set high_value = "$&v(vddq_term)"
alter vreference dc = $&reference
tran 0.5p 4n
let reference = $reference_value
let half = $high_value/2

* WINDOW
let periods = 20
unlet start
meas tran start when v(strobe_pad)=$&reference rise=1 td=1.2n > /dev/null
let stop = start + periods*125p

* SWING
unlet pad_max pad_min out_max out_min
meas tran pad_max max v(strobe_pad) from=$&start to=$&stop > /dev/null
meas tran pad_min min v(strobe_pad) from=$&start to=$&stop > /dev/null
meas tran out_max max v(xrx.clock_rise) from=$&start to=$&stop > /dev/null
meas tran out_min min v(xrx.clock_rise) from=$&start to=$&stop > /dev/null

* DUTY, DELAY AND SKEW
let high_time = 0
let delay_rise = 0
let delay_fall = 0
let pad_up = start
let k = 0
while k < periods
  unlet clock_up clock_down pad_down clock_fall_up pad_next
  meas tran clock_up when v(xrx.clock_rise)=$&half rise=1 td=$&pad_up > /dev/null
  meas tran clock_down when v(xrx.clock_rise)=$&half fall=1 td=$&clock_up > /dev/null
  meas tran pad_down when v(strobe_pad)=$&reference fall=1 td=$&pad_up > /dev/null
  meas tran clock_fall_up when v(xrx.clock_fall)=$&half rise=1 td=$&pad_down > /dev/null
  let high_time = high_time + clock_down - clock_up
  let delay_rise = delay_rise + clock_up - pad_up
  let delay_fall = delay_fall + clock_fall_up - pad_down
  meas tran pad_next when v(strobe_pad)=$&reference rise=1 td=$&pad_down > /dev/null
  let pad_up = pad_next
  let k = k + 1
end

let dr7_in_swing_mv = 1000*(pad_max - pad_min)
let dr7_swing_v = out_max - out_min
* vdd equals vddq at every corner
let dr7_swing_pct = 50*dr7_swing_v/half
let dr7_duty_pct = 100*high_time/(pad_up - start)
let dr7_delay_ps = 1e12*delay_rise/periods
let dr7_clock_skew_ps = 1e12*(delay_fall - delay_rise)/periods
let dr7_vref_mv = 1000*reference
print dr7_in_swing_mv dr7_swing_v dr7_swing_pct dr7_duty_pct dr7_delay_ps dr7_clock_skew_ps dr7_vref_mv
.endc
