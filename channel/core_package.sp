.subckt core_package vdd_board vss_board vdd_die vss_die

* BALLS
* Four VDD and four VSS balls serve the byte's core, each 0.55 nH and 110 mohm with its via and plane
* share, the same ball and via as the VDDQ balls.
lvdd vdd_board vdd_ball 137.5p
rvdd vdd_ball vdd_die 27.5m
lvss vss_board vss_ball 137.5p
rvss vss_ball vss_die 27.5m

* ON-DIE DECOUPLING
* The same damped 1 nF and 200 pF as the VDDQ rail, because the byte's core and VDDQ decap share the
* area under the PHY. The series resistor is near sqrt(L/C) of the 275 pH loop and 1 nF.
rdamp vdd_die decap {0.6*rscale}
cbulk decap vss_die {1n*cscale}
cfast vdd_die vss_die {200p*cscale}   $ decap beside the serializers and predrivers
.ends
