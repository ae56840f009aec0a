4:1 serializer stage noise
.param mismatch_sigma=0.01
* KLU breaks .noise, so this deck goes back to the default sparse solver.
.options sparse
* This deck keeps ngspice's own operating-point search: the short one of the other stage decks
* failed here for seeds 10 and 14 at ss_105c after about 0.4 CPU min.

* SUPPLIES
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* MAIN 4:1
* Branch 0 open on its phase, the other phases low, into the predriver at DCC code 8
rck0 ck0 0 1meg
xmain high high high high ck0 low low low main vdd 0 mux41
xpre main low low low high dp dn vdd 0 predrv_main
