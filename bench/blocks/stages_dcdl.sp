DCDL0 stage noise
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

* DCDL0 AT CODE 32
* Loaded by the main and post 4:1 and the strobe's 4:1, the other phases low
rck_in ck_in 0 1meg
xdcdl ck_in ck0 low low low low low high vdd 0 dcdl6
xmain high high high high ck0 low low low main vdd 0 mux41
xpost high high high high ck0 low low low post vdd 0 mux41
xsmux ck0 low low low dqs_ser dqs_ser_c vdd 0 strobe_mux
