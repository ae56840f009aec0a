.subckt byte_package vddq_board vss_board vddq_die vss_die

* BALLS
* Six VDDQ and six VSS balls serve the byte, each 0.55 nH and 110 mohm with its via and plane share.
* The core's four VSS balls (core_package.sp) land on the same VSS grid of the die, which halves the
* grid's bounce against six balls alone and returns the predrivers' gate charge on the die.
lvddq vddq_board vddq_ball 91.7p
rvddq vddq_ball vddq_die 18.3m
lvss vss_board vss_ball 91.7p
rvss vss_ball vss_die 18.3m

* ON-DIE DECOUPLING
* The bulk decap carries a series resistor near sqrt(L/C) of the package loop, so the rail
* resonance is damped instead of ringing on the PRBS lines.
rdamp vddq_die decap {0.6*rscale}
cbulk decap vss_die {1n*cscale}
cfast vddq_die vss_die {200p*cscale}   $ driver-local decap
.ends
