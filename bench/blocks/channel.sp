channel, pads and byte package
.param mismatch_sigma=0.01
.include channel/dq_channel.sp
.include channel/strobe_channel.sp
.include channel/pads.sp
.include channel/package.sp

* THROUGH, CHANNEL ALONE
vthrough through_source 0 dc 0 ac 1 pulse(0 1 20p 5p 5p 57.5p 100n)   $ one UI with 5 ps ramps
rthrough through_source through_dq 50
rthrough_a through_a 0 50
rthrough_b through_b 0 50
xthrough through_a through_dq through_b through_a_far through_dq_far through_b_far 0 dq_channel
rthrough_a_far through_a_far 0 50
rthrough_dq_far through_dq_far 0 50
rthrough_b_far through_b_far 0 50

* THROUGH WITH PADS
vpads pads_source 0 dc 0 ac 1
rpads pads_source pads_dq 50
rpads_a pads_a 0 50
rpads_b pads_b 0 50
xpads_near pads_dq 0 pad_ctrl
xpads pads_a pads_dq pads_b pads_a_far pads_dq_far pads_b_far 0 dq_channel
xpads_far pads_dq_far 0 pad_dram
rpads_a_far pads_a_far 0 50
rpads_dq_far pads_dq_far 0 50
rpads_b_far pads_b_far 0 50

* CROSSTALK FROM NEIGHBOUR A
vcross cross_source 0 dc 0 ac 1
rcross cross_source cross_a 50
rcross_dq cross_dq 0 50
rcross_b cross_b 0 50
xcross cross_a cross_dq cross_b cross_a_far cross_dq_far cross_b_far 0 dq_channel
rcross_a_far cross_a_far 0 50
rcross_dq_far cross_dq_far 0 50
rcross_b_far cross_b_far 0 50

* CROSSTALK FROM NEIGHBOUR A WITH PADS
vxpads xpads_source 0 dc 0 ac 1
rxpads xpads_source xpads_a 50
rxpads_dq xpads_dq 0 50
rxpads_b xpads_b 0 50
xxpads_near_a xpads_a 0 pad_ctrl
xxpads_near_dq xpads_dq 0 pad_ctrl
xxpads_near_b xpads_b 0 pad_ctrl
xxpads xpads_a xpads_dq xpads_b xpads_a_far xpads_dq_far xpads_b_far 0 dq_channel
xxpads_far_a xpads_a_far 0 pad_dram
xxpads_far_dq xpads_dq_far 0 pad_dram
xxpads_far_b xpads_b_far 0 pad_dram
rxpads_a_far xpads_a_far 0 50
rxpads_dq_far xpads_dq_far 0 50
rxpads_b_far xpads_b_far 0 50

* CROSSTALK WITH PADS, COUPLING DOUBLED
vdouble double_source 0 dc 0 ac 1
rdouble double_source double_a 50
rdouble_dq double_dq 0 50
rdouble_b double_b 0 50
xdouble_near_a double_a 0 pad_ctrl
xdouble_near_dq double_dq 0 pad_ctrl
xdouble_near_b double_b 0 pad_ctrl
xdouble double_a double_dq double_b double_a_far double_dq_far double_b_far 0 dq_channel coupling=2
xdouble_far_a double_a_far 0 pad_dram
xdouble_far_dq double_dq_far 0 pad_dram
xdouble_far_b double_b_far 0 pad_dram
rdouble_a_far double_a_far 0 50
rdouble_dq_far double_dq_far 0 50
rdouble_b_far double_b_far 0 50

* INPUT IMPEDANCE, EVERY OTHER END 50 OHM
iinput 0 input_dq dc 0 ac 1
rinput_a input_a 0 50
rinput_b input_b 0 50
xinput input_a input_dq input_b input_a_far input_dq_far input_b_far 0 dq_channel
rinput_a_far input_a_far 0 50
rinput_dq_far input_dq_far 0 50
rinput_b_far input_b_far 0 50

* IMPEDANCE, FAR END OPEN AND SHORTED
iopen 0 open_dq dc 0 ac 1
ropen open_dq 0 1meg   $ DC path for the open line
ropen_a open_a 0 50
ropen_b open_b 0 50
xopen open_a open_dq open_b open_a_far open_dq_far open_b_far 0 dq_channel
ropen_a_far open_a_far 0 50
ropen_b_far open_b_far 0 50
ishort 0 short_dq dc 0 ac 1
rshort_a short_a 0 50
rshort_b short_b 0 50
xshort short_a short_dq short_b short_a_far 0 short_b_far 0 dq_channel
rshort_a_far short_a_far 0 50
rshort_b_far short_b_far 0 50

* STROBE
vstrobe strobe_source 0 dc 0 ac 1
rstrobe strobe_source strobe_near 50
xstrobe strobe_near strobe_far 0 strobe_channel
rstrobe_far strobe_far 0 50

* RAILS, CURRENT INTO THE DIE
xrails 0 0 rails_vddq rails_vss byte_package
irails rails_vss rails_vddq dc 0 ac 1

.control
ac lin 4000 25meg 100g

* CHANNEL FIGURES
let frequency_hz = real(frequency)
let loss_db = -db(2*v(through_dq_far))
let loss_pads_db = -db(2*v(pads_dq_far))
let loss_strobe_db = -db(2*v(strobe_far))
let fext_db = db(2*v(cross_dq_far))
let next_db = db(2*v(cross_dq))
let phase_delay_ps = -1e12*cph(v(through_dq_far))/(2*pi*frequency_hz)
let z0 = sqrt(mag(v(open_dq))*mag(v(short_dq)))
meas ac il_8ghz_db find loss_db at=8e9
meas ac il_pads_8ghz_db find loss_pads_db at=8e9
meas ac il_strobe_8ghz_db find loss_strobe_db at=8e9
meas ac fext_8ghz_db find fext_db at=8e9
meas ac next_8ghz_db find next_db at=8e9
let fext_pads_db = db(2*v(xpads_dq_far))
let next_pads_db = db(2*v(xpads_dq))
let fext_double_db = db(2*v(double_dq_far))
let next_double_db = db(2*v(double_dq))
meas ac fext_pads_8ghz_db find fext_pads_db at=8e9
meas ac next_pads_8ghz_db find next_pads_db at=8e9
meas ac fext_double_8ghz_db find fext_double_db at=8e9
meas ac next_double_8ghz_db find next_double_db at=8e9
let zin_re = real(v(input_dq))
let zin_im = imag(v(input_dq))
let s11_db = db((v(input_dq) - 50)/(v(input_dq) + 50))
meas ac zin_re_8ghz find zin_re at=8e9
meas ac zin_im_8ghz find zin_im at=8e9
meas ac zin_re_16ghz find zin_re at=16e9
meas ac zin_im_16ghz find zin_im at=16e9
meas ac s11_16ghz_db find s11_db at=16e9
meas ac delay_ps find phase_delay_ps at=8e9
meas ac z0_ohm avg z0 from=1e9 to=16e9

* PACKAGE FIGURES
let rails_z = v(rails_vddq) - v(rails_vss)
let rails_mag = mag(rails_z)
let rails_phase = ph(rails_z)
meas ac rails_peak max rails_mag from=25e6 to=5e9
meas ac rails_ring when rails_phase=0 fall=1
meas ac rails_low when rails_mag='rails_peak/sqrt(2)' rise=1
meas ac rails_high when rails_mag='rails_peak/sqrt(2)' fall=1
meas ac rails_650 find rails_mag at=650e6
let pkg_ring_mhz = rails_ring/1e6
let pkg_q = rails_ring/(rails_high - rails_low)
let pkg_zpeak_mohm = rails_peak*1e3
let pkg_z650_mohm = rails_650*1e3
print pkg_ring_mhz pkg_q pkg_zpeak_mohm pkg_z650_mohm

* PULSE PEAK FROM S21
* The source pulse is a 62.5 ps rectangle smoothed by a 5 ps ramp, centred at 53.75 ps, so its
* spectrum is two sincs and a delay. The far-end pulse is summed on the AC grid around the peak.
let omega = 2*pi*frequency_hz
let pulse_width = 62.5e-12
let ramp = 5e-12
let centre = 53.75e-12
let step_hz = frequency_hz[1] - frequency_hz[0]
let width_sinc = sin(pi*frequency_hz*pulse_width)/(pi*frequency_hz*pulse_width)
let ramp_sinc = sin(pi*frequency_hz*ramp)/(pi*frequency_hz*ramp)
let spectrum = pulse_width*width_sinc*ramp_sinc
let response = v(through_dq_far)*spectrum
let response_re = real(response)*cos(omega*centre) + imag(response)*sin(omega*centre)
let response_im = imag(response)*cos(omega*centre) - real(response)*sin(omega*centre)
let dc_term = step_hz*real(v(through_dq_far)[0])*pulse_width
let points = length(omega)
let instant = 100e-12
let fft_peak = -1
let fft_peak_time = 0
repeat 600
  let sample = 2*step_hz*points*mean(response_re*cos(omega*instant) - response_im*sin(omega*instant)) + dc_term
  if sample > fft_peak
    let fft_peak = sample
    let fft_peak_time = instant
  end
  let instant = instant + 0.5e-12
end
let pulse_peak_fft_mv = fft_peak*1e3
let pulse_time_fft_ps = fft_peak_time*1e12
print pulse_peak_fft_mv pulse_time_fft_ps
set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt loss_db loss_pads_db fext_db next_db loss_strobe_db fext_pads_db next_pads_db zin_re zin_im

* PULSE PEAK FROM TRANSIENT
tran 0.5p 0.6n
let far_mv = 1e3*v(through_dq_far)
meas tran pulse_peak_tran_mv max far_mv
meas tran pulse_time_tran max_at far_mv
let pulse_time_tran_ps = pulse_time_tran*1e12
let pulse_error_pct = 100*abs(pulse_peak_tran_mv - ac1.pulse_peak_fft_mv)/pulse_peak_tran_mv
print pulse_time_tran_ps pulse_error_pct
.endc
.end
