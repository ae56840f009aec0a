.subckt byte_package vddq_board vss_board vddq_die vss_die

* BALLS
* Each ball is 0.55 nH and 110 mohm with its via and plane share. Six VDDQ balls serve the byte. Its
* VSS balls are those of the ball map in tools/channel_fit.py, one between every two signal balls and
* one at each end of the row, so the 10 signal balls (8 DQ, DQS_t, DQS_c) carry 11 VSS balls.
* The core's four VSS balls (core_package.sp) land on the same VSS grid of the die, which returns the
* predrivers' gate charge on the die. They take the grid from 50 pH to 37 pH, about 0.73 times the
* bounce of the byte's 11 balls alone.
lvddq vddq_board vddq_ball 91.7p
rvddq vddq_ball vddq_die 18.3m
lvss vss_board vss_ball 50p
rvss vss_ball vss_die 10m

* ON-DIE DECOUPLING
* The bulk decap carries a series resistor near sqrt(L/C) of the package loop, so the rail
* resonance is damped instead of ringing on the PRBS lines.
rdamp vddq_die decap {0.6*rscale}
cbulk decap vss_die {1n*cscale}
cfast vddq_die vss_die {200p*cscale}   $ driver-local decap
.ends
