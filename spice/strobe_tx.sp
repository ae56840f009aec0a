.subckt strobe_tx ck0 ck90 ck180 ck270 s4c0 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 dcc0 dcc1 dcc2 dcc3
+ spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5 dqs_pad
+ vdd_ser vdd_clk vdd_dqs vddq vssq vss dqs_c_pad

* 1010 AND 0101 FROM THE QUADRATURE CLOCKS
* The strobe edges are the same trimmed phases as the data edges. At every UI boundary one clock
* edge switches both DQS_t and DQS_c, so the pair stays aligned whatever the quadrature error.
xmux ck0 ck90 ck180 ck270 dqs_ser dqs_ser_c vdd_ser vss strobe_mux

* HALF-UI PLACEMENT
* DQS_c has its own copy of the delay line on the same code.
xdcdl4 dqs_ser dqs_dly s4c0 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 vdd_clk vss dcdl_strobe
xdcdl4_c dqs_ser_c dqs_dly_c s4c0 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 vdd_clk vss dcdl_strobe

* DRIVERS
xout dqs_dly dqs_dly_c dcc0 dcc1 dcc2 dcc3 spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5
+ dqs_pad dqs_c_pad vdd_dqs vddq vssq vss strobe_driver
.ends strobe_tx


.subckt strobe_driver in in_c dcc0 dcc1 dcc2 dcc3 spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5
+ pad pad_c vdd vddq vssq vss

* DRIVERS ON THE DQ CODES, FFE OFF
* The predrivers take the DQ's DCC code, because their rise-fall skew is the DQ predriver's.
xpre in dcc0 dcc1 dcc2 dcc3 dp dn vdd vss predrv_main
xdrv dp dn vss vdd spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5
+ vss vss vss vss pad vddq vssq vdd vss dq_driver

* DQS_C
* The complement sinks the termination current that DQS_t stops sinking at the same edge, so the
* pair draws a level current from the byte's VSS and VDDQ balls through the UI.
xpre_c in_c dcc0 dcc1 dcc2 dcc3 dp_c dn_c vdd vss predrv_main
xdrv_c dp_c dn_c vss vdd spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5
+ vss vss vss vss pad_c vddq vssq vdd vss dq_driver
.ends strobe_driver
