.subckt strobe_tx ck0 ck90 ck180 ck270 s4c0 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 dcc0 dcc1 dcc2 dcc3
+ spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5 dqs_pad
+ vdd_ser vdd_clk vdd_dqs vddq vssq vss

* 1010 FROM A COPY OF THE MAIN MUX
* The strobe edges are the same trimmed phases as the data edges.
xmux vdd_ser vss vdd_ser vss ck0 ck90 ck180 ck270 dqs_ser vdd_ser vss mux41

* HALF-UI PLACEMENT
xdcdl4 dqs_ser dqs_dly s4c0 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 vdd_clk vss dcdl_strobe

* DRIVER ON THE DQ CODES, FFE OFF
* The predriver takes the DQ's DCC code, because its rise-fall skew is the DQ predriver's.
xpre dqs_dly dcc0 dcc1 dcc2 dcc3 sdp sdn vdd_dqs vss predrv_main
xdrv sdp sdn vss vdd_dqs spu0 spu1 spu2 spu3 spu4 spu5 spd0 spd1 spd2 spd3 spd4 spd5
+ vss vss vss vss dqs_pad vddq vssq vdd_dqs vss dq_driver
.ends strobe_tx
