Predriver and driver stage noise
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
* KLU breaks .noise, so this deck goes back to the default sparse solver.
.options sparse
* Dynamic gmin stepping fails on these operating points after about ten times the iterations that
* source stepping then takes. Ten spice3 gmin steps without the plain Newton pass fail fast and
* leave source stepping a start; where that fails too, the run is repeated without this line.
.options gminsteps=10 noopiter

* SUPPLIES
vsupply vdd 0 {vdd}
vquiet vddq 0 {vddq}
vterm vterm 0 {vddq}
vreference vref 0 {reference}
vhigh high 0 {vdd}
vlow low 0 0

* PREDRIVER AND LEGS
* DCC code 8, 40 units up and down, FFE off, into the local pads and 50 ohm. The termination is a
* noiseless conductance, because its noise is counted at the DRAM pad.
rmain main 0 1meg
xpre main low low low high dp dn vdd 0 predrv_main
xpre_post low dpp dnp vdd 0 predrv_post
xdrv dp dn dpp dnp low low low high low high low low low high low high low low low low dq_pad vddq 0 vdd 0
+ dq_driver
xpad_dq dq_pad 0 pad_ctrl
xpad_dq_load dq_pad 0 pad_dram
gterm_dq dq_pad vterm dq_pad vterm 20m
