DRAM slicer, termination and VREF noise
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
.include build/spice/dram_vref.sp
* KLU breaks .noise, so this deck goes back to the default sparse solver.
.options sparse

* SUPPLIES AND INPUTS
vsupply vdd 0 {vdd}
vreference vref 0 {reference}
vdata dq 0 {reference} ac 1
vstrobe dqs 0 {reference+100m}

* SLICERS AT MID-INTEGRATION
* The receiver is the dram_rx deck's instance, the first with transistors as there. Both slicer
* clocks are held high (tail on) and each slicer's integrating nodes are held at their
* mid-integration level, its output nodes at the precharge level. The differential current into
* the held nodes is sensed through noiseless transresistances.
xrx dq dqs vref q_rise q_fall vdd 0 dram_rx
vclock_rise xrx.clock_rise 0 {vdd}
vclock_fall xrx.clock_fall 0 {vdd}
vlatch_p xrx.xstrobe.mid_p 0 {vdd}
vlatch_n xrx.xstrobe.mid_n 0 0
vmid_rise held_rise 0 {vdd}
vhold_rise_in xrx.xrise.drain_in held_rise 0
vhold_rise_ref xrx.xrise.drain_ref held_rise 0
vtop_rise_in xrx.xrise.out_in 0 {vdd}
vtop_rise_ref xrx.xrise.out_ref 0 {vdd}
hsense_rise sense_rise part_rise vhold_rise_in 1k
hpart_rise part_rise 0 vhold_rise_ref -1k
vmid_fall held_fall 0 {vdd}
vhold_fall_in xrx.xfall.drain_in held_fall 0
vhold_fall_ref xrx.xfall.drain_ref held_fall 0
vtop_fall_in xrx.xfall.out_in 0 {vdd}
vtop_fall_ref xrx.xfall.out_ref 0 {vdd}
hsense_fall sense_fall part_fall vhold_fall_in 1k
hpart_fall part_fall 0 vhold_fall_ref -1k

* INTEGRATION WINDOW
* A slicer of the same cell, input at VREF, clocked by a 10 ps ramp
vtiming_clock timing_clock 0 pulse(0 {vdd} 20p 10p 10p 100p 250p)
xtiming vref vref timing_clock timing_q timing_qb vdd 0 slicer
ctiming_q timing_q 0 {1f*cscale}
ctiming_qb timing_qb 0 {1f*cscale}

* TERMINATION NETWORK
* The driver pulling down (48 ohm), its neighbours idle high, the channel, the DRAM pad and its
* 50 ohm to VDDQ
vterm vterm 0 {vddq}
vlow term_source 0 0 ac 1
rterm_source term_source term_near 48
rterm_a vterm term_a_near 48
rterm_b vterm term_b_near 48
xterm_pad term_near 0 pad_ctrl
xterm_pad_a term_a_near 0 pad_ctrl
xterm_pad_b term_b_near 0 pad_ctrl
xterm_chan term_a_near term_near term_b_near term_a_far term_far term_b_far 0 dq_channel
xterm_far term_far 0 pad_dram
xterm_far_a term_a_far 0 pad_dram
xterm_far_b term_b_far 0 pad_dram
rterm_far term_far vterm 50
rterm_far_a term_a_far vterm 50
rterm_far_b term_b_far vterm 50

* VREF TAP
vtap_level tap_level 0 {reference} ac 1
xtap tap_level tap 0 dram_vref

.control
* window from the clock's mid-level crossing until an output node has fallen 5 % of VDD, and the
* integrating nodes' level halfway through
tran 0.2p 60p
meas tran supply avg v(vdd) > /dev/null
let half = supply/2
let drop = 0.95*supply
meas tran window_start when v(timing_clock)=$&half rise=1 > /dev/null
meas tran window_end when v(xtiming.out_in)=$&drop fall=1 td=$&window_start > /dev/null
let window_middle = (window_start + window_end)/2
meas tran middle_in find v(xtiming.drain_in) at=$&window_middle > /dev/null
meas tran middle_ref find v(xtiming.drain_ref) at=$&window_middle > /dev/null
let slicer_window_ps = 1e12*(window_end - window_start)
let slicer_middle_v = (middle_in + middle_ref)/2
print slicer_window_ps slicer_middle_v
alter vmid_rise dc = $&slicer_middle_v
alter vmid_fall dc = $&slicer_middle_v
destroy all

* SPECTRA
* Input-referred for the slicers, at the node for the termination and the tap
noise v(sense_rise) vdata dec 20 10m 10t
setplot noise1
wrdata noise_slicer_rise.txt inoise_spectrum
destroy all
noise v(sense_fall) vdata dec 20 10m 10t
setplot noise1
wrdata noise_slicer_fall.txt inoise_spectrum
destroy all
noise v(term_far) vlow dec 20 10m 10t
setplot noise1
wrdata noise_termination.txt onoise_spectrum
destroy all
noise v(tap) vtap_level dec 20 10m 10t
setplot noise1
wrdata noise_vref.txt onoise_spectrum
.endc
.end
