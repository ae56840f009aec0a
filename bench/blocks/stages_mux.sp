4:1 serializer stage noise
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

* MAIN 4:1
* Branch 0 open on its phase, the other phases low, into the predriver at DCC code 8
rck0 ck0 0 1meg
xmain high high high high ck0 low low low main vdd 0 mux41
xpre main low low low high dp dn vdd 0 predrv_main
