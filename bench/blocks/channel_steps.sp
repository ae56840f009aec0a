DQ channel, crosstalk, strobe channel and rail step responses
.param mismatch_sigma=0.01

* The generator sets rise_ramp and fall_ramp, the 0 to 100 % ramps of the driver's edges, and
* step_ramp, their mean, which the model's steps are placed with.
.param start=100p ui=62.5p

* SUPPLIES
vterm vterm 0 {vddq}

* DQ STEP
* A 48 ohm source steps from 0 to VDDQ on the DQ line, both neighbours idle high.
vdq_step dq_source 0 pwl(0 0 {start} 0 {start+step_ramp} {vddq})
rdq_source dq_source dq_pad 48
rdq_a vterm dq_a_near 48
rdq_b vterm dq_b_near 48
xdq_pad dq_pad 0 pad_ctrl
xdq_pad_a dq_a_near 0 pad_ctrl
xdq_pad_b dq_b_near 0 pad_ctrl
xdq_chan dq_a_near dq_pad dq_b_near dq_a_far dq_far dq_b_far 0 dq_channel
xdq_far dq_far 0 pad_dram
xdq_far_a dq_a_far 0 pad_dram
xdq_far_b dq_b_far 0 pad_dram
rdq_term dq_far vterm 50
rdq_term_a dq_a_far vterm 50
rdq_term_b dq_b_far vterm 50

* CROSSTALK STEP
* The same step on neighbour a, the victim's source held low, neighbour b idle high.
vxt_step xt_source 0 pwl(0 0 {start} 0 {start+step_ramp} {vddq})
rxt_a xt_source xt_a_near 48
rxt_dq xt_dq_near 0 48
rxt_b vterm xt_b_near 48
xxt_pad xt_dq_near 0 pad_ctrl
xxt_pad_a xt_a_near 0 pad_ctrl
xxt_pad_b xt_b_near 0 pad_ctrl
xxt_chan xt_a_near xt_dq_near xt_b_near xt_a_far xt_dq_far xt_b_far 0 dq_channel
xxt_far xt_dq_far 0 pad_dram
xxt_far_a xt_a_far 0 pad_dram
xxt_far_b xt_b_far 0 pad_dram
rxt_term xt_dq_far vterm 50
rxt_term_a xt_a_far vterm 50
rxt_term_b xt_b_far vterm 50

* STROBE
* 1010 at 16 Gb/s from a 48 ohm source, its mid-level crossings one UI apart.
vdqs dqs_source 0 pulse(0 {vddq} {start} {rise_ramp} {fall_ramp} {ui-rise_ramp/2-fall_ramp/2} {2*ui})
rdqs_source dqs_source dqs_pad 48
xdqs_pad dqs_pad 0 pad_ctrl
xdqs_chan dqs_pad dqs_far 0 strobe_channel
xdqs_far dqs_far 0 pad_dram
rdqs_term dqs_far vterm 50

* RAIL STEP
* A bench driver turns its pull-down on into the DQ channel, its neighbours' drivers idle high, all
* on the byte's package with the die's VSS as the channel's return, as in the lane decks.
vrail_ctl rail_ctl 0 pwl(0 1 {start} 1 {start+step_ramp} 0)
vrail_idle rail_idle 0 1
xrail_package vterm 0 rail_vddq rail_vss byte_package
xrail_driver rail_ctl rail_pad rail_vddq rail_vss aggressor
xrail_driver_a rail_idle rail_a_near rail_vddq rail_vss aggressor
xrail_driver_b rail_idle rail_b_near rail_vddq rail_vss aggressor
xrail_pad rail_pad rail_vss pad_ctrl
xrail_pad_a rail_a_near rail_vss pad_ctrl
xrail_pad_b rail_b_near rail_vss pad_ctrl
xrail_chan rail_a_near rail_pad rail_b_near rail_a_far rail_far rail_b_far rail_vss dq_channel
xrail_far rail_far 0 pad_dram
xrail_far_a rail_a_far 0 pad_dram
xrail_far_b rail_b_far 0 pad_dram
rrail_term rail_far vterm 50
rrail_term_a rail_a_far vterm 50
rrail_term_b rail_b_far vterm 50

* The strobe's far end takes about 20 ns to settle its mean level. The DQ step's skin-effect tail
* (about 5.3 ns) is still 1.2 % short of DC after the model's 8 ns and 0.06 % after 24 ns.
* A 1.25 ps step bound moves the strobe channel's delays by 0.02 ps and the DQ step by 0.012 % of VDDQ
* against 1 ps, at 83 % of the time points.
.tran 0.5p 24.2n 0 1.25p
.control
set wr_singlescale
save v(dq_pad) v(dq_far) v(xt_a_near) v(xt_dq_far) v(dqs_pad) v(dqs_far) v(rail_pad) v(rail_vss)
run
wrdata channel_steps.txt v(dq_pad) v(dq_far) v(xt_a_near) v(xt_dq_far) v(dqs_pad) v(dqs_far) v(rail_pad) v(rail_vss)
.endc
.end
