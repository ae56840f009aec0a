.subckt zq_replica zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_pin zq_pd zq_ref vddq vssq vdd vss

* PULL-UP ARRAY AGAINST RZQ
xpu0 zqpu0 vss zq_pin vddq vssq vdd vss leg_rep mult=1
xpu1 zqpu1 vss zq_pin vddq vssq vdd vss leg_rep mult=2
xpu2 zqpu2 vss zq_pin vddq vssq vdd vss leg_rep mult=4
xpu3 zqpu3 vss zq_pin vddq vssq vdd vss leg_rep mult=8
xpu4 zqpu4 vss zq_pin vddq vssq vdd vss leg_rep mult=16
xpu5 zqpu5 vss zq_pin vddq vssq vdd vss leg_rep mult=32

* PULL-UP COPY ON ZQ_PD
xcopy0 zqpu0 vss zq_pd vddq vssq vdd vss leg_rep mult=1
xcopy1 zqpu1 vss zq_pd vddq vssq vdd vss leg_rep mult=2
xcopy2 zqpu2 vss zq_pd vddq vssq vdd vss leg_rep mult=4
xcopy3 zqpu3 vss zq_pd vddq vssq vdd vss leg_rep mult=8
xcopy4 zqpu4 vss zq_pd vddq vssq vdd vss leg_rep mult=16
xcopy5 zqpu5 vss zq_pd vddq vssq vdd vss leg_rep mult=32

* PULL-DOWN ARRAY
xpd0 vss zqpd0 zq_pd vddq vssq vdd vss leg_rep mult=1
xpd1 vss zqpd1 zq_pd vddq vssq vdd vss leg_rep mult=2
xpd2 vss zqpd2 zq_pd vddq vssq vdd vss leg_rep mult=4
xpd3 vss zqpd3 zq_pd vddq vssq vdd vss leg_rep mult=8
xpd4 vss zqpd4 zq_pd vddq vssq vdd vss leg_rep mult=16
xpd5 vss zqpd5 zq_pd vddq vssq vdd vss leg_rep mult=32

* MID-RAIL REFERENCE
rtop vddq zq_ref {20k*rscale}
rbottom zq_ref vssq {20k*rscale}
.ends
