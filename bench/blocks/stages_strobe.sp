Strobe 4:1 and DCDL4 stage noise
.param mismatch_sigma=0.01
* KLU breaks .noise, so this deck goes back to the default sparse solver.
.options sparse
* Dynamic gmin stepping fails on these operating points after about ten times the iterations that
* source stepping then takes. Ten spice3 gmin steps without the plain Newton pass fail fast and
* leave source stepping a start; where that fails too, the run is repeated without this line.
.options gminsteps=10 noopiter

* SUPPLIES
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* STROBE 4:1 AND DCDL4 AT CODE 64
* Both copies of DCDL4 as in the strobe transmitter, the true one into its predriver at DCC code 8
rck0 ck0 0 1meg
xsmux ck0 low low low dqs_ser dqs_ser_c vdd 0 strobe_mux
xdcdl4 dqs_ser dqs_dly low low low low low low high vdd 0 dcdl_strobe
xdcdl4_c dqs_ser_c dqs_dly_c low low low low low low high vdd 0 dcdl_strobe
xpre dqs_dly low low low high dp dn vdd 0 predrv_main
