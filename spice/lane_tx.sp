.subckt lane_tx ck0_in ck90_in ck180_in ck270_in rst
+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g
+ q0c0 q0c1 q0c2 q0c3 q0c4 q0c5 q1c0 q1c1 q1c2 q1c3 q1c4 q1c5
+ q2c0 q2c1 q2c2 q2c3 q2c4 q2c5 q3c0 q3c1 q3c2 q3c3 q3c4 q3c5
+ dcc0 dcc1 dcc2 dcc3
+ ck0 ck90 ck180 ck270 dp dn dpp dnp
+ vdd_clk vdd_ser vdd_pre vss

* CLOCK TRIMS
xdcdl0 ck0_in ck0 q0c0 q0c1 q0c2 q0c3 q0c4 q0c5 vdd_clk vss dcdl6
xdcdl1 ck90_in ck90 q1c0 q1c1 q1c2 q1c3 q1c4 q1c5 vdd_clk vss dcdl6
xdcdl2 ck180_in ck180 q2c0 q2c1 q2c2 q2c3 q2c4 q2c5 vdd_clk vss dcdl6
xdcdl3 ck270_in ck270 q3c0 q3c1 q3c2 q3c3 q3c4 q3c5 vdd_clk vss dcdl6

* SERIALIZER
xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst ck2g main post vdd_ser vss serializer

* PREDRIVERS
xpre_main main dcc0 dcc1 dcc2 dcc3 dp dn vdd_pre vss predrv_main
xpre_post post dpp dnp vdd_pre vss predrv_post
* CK2G TO THE LOGIC
* The input of the logic's clock root, a BUFx4_ASAP7_75t_R of the flow's ASAP7 platform: 0.58 fF in
* its FF Liberty, the largest of its SS, TT and FF values (0.51, 0.54, 0.58 fF).
cclock_root ck2g vss 0.58f
.ends lane_tx
