DR1 serializer: 8:4, retimers and 4:1 muxes on PRBS7 with skewed bench clocks
.param mismatch_sigma=0.01

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCKS
* 4 GHz, 12 ps 10-90 % edges, through 100 ohm. Fixed errors, 50 % points:
* ck0 -3.0 ps 47.5 %, ck90 +4.0 ps 54.0 %, ck180 -1.5 ps 45.5 %, ck270 +2.5 ps 52.5 %.
* They shorten the spacings ck90 to ck180 and ck270 to ck0, which close the
* retimed streams 2 and 0 against their next read UI.
vck0 ck0_source 0 pulse(0 {vdd} 239.5p 15p 15p 103.75p 250p)
vck90 ck90_source 0 pulse(0 {vdd} 309p 15p 15p 120p 250p)
vck180 ck180_source 0 pulse(0 {vdd} 366p 15p 15p 98.75p 250p)
vck270 ck270_source 0 pulse(0 {vdd} 432.5p 15p 15p 116.25p 250p)
rck0 ck0_source ck0 100
rck90 ck90_source ck90 100
rck180 ck180_source ck180 100
rck270 ck270_source ck270 100

* RESET
* Released between ck90 rises, so ck2g first rises on the ck90 edge at 566.5 ps.
vrst rst_source 0 pwl(0 {vdd} 430p {vdd} 445p 0)
rrst rst_source rst 1k

* PRBS7 WORDS
* The first 104 bits of x^7 + x^6 + 1 from a register of ones, eight a word with d0 first,
* 15 ps edges through 1 kohm. Word k is captured on the ck2g rise that follows the ck90
* edge at 562.5 + 500k ps, and is launched a quarter ck2g period after the rise before it.
vd0 d0_source 0 pwl(0 0 1680p 0 1695p {vdd} 2180p {vdd} 2195p 0 2680p 0 2695p {vdd}
+ 3180p {vdd} 3195p 0 4680p 0 4695p {vdd})
vd1 d1_source 0 pwl(0 0 1680p 0 1695p {vdd} 2180p {vdd} 2195p 0 2680p 0 2695p {vdd}
+ 3680p {vdd} 3695p 0 4680p 0 4695p {vdd} 6180p {vdd} 6195p 0)
vd2 d2_source 0 pwl(0 0 1180p 0 1195p {vdd} 3680p {vdd} 3695p 0 4180p 0 4195p {vdd}
+ 4680p {vdd} 4695p 0)
vd3 d3_source 0 pwl(0 0 1680p 0 1695p {vdd} 2180p {vdd} 2195p 0 3180p 0 3195p {vdd}
+ 3680p {vdd} 3695p 0 4680p 0 4695p {vdd} 5680p {vdd} 5695p 0 6180p 0 6195p {vdd})
vd4 d4_source 0 pwl(0 0 680p 0 695p {vdd} 1680p {vdd} 1695p 0 2180p 0 2195p {vdd}
+ 4180p {vdd} 4195p 0 4680p 0 4695p {vdd} 5680p {vdd} 5695p 0)
vd5 d5_source 0 pwl(0 0 680p 0 695p {vdd} 1180p {vdd} 1195p 0 2180p 0 2195p {vdd}
+ 2680p {vdd} 2695p 0 3180p 0 3195p {vdd} 4680p {vdd} 4695p 0 5180p 0 5195p {vdd})
vd6 d6_source 0 pwl(0 {vdd} 680p {vdd} 695p 0 1680p 0 1695p {vdd} 2180p {vdd} 2195p 0
+ 2680p 0 2695p {vdd} 3180p {vdd} 3195p 0 3680p 0 3695p {vdd} 4180p {vdd} 4195p 0
+ 4680p 0 4695p {vdd})
vd7 d7_source 0 pwl(0 0 3180p 0 3195p {vdd} 3680p {vdd} 3695p 0 6180p 0 6195p {vdd})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
rd6 d6_source d6 1k
rd7 d7_source d7 1k

* SERIALIZER
.include build/spice/serializer.sp
xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst ck2g main post vdd 0 serializer

* PREDRIVERS AS LOADS
* DCC code 8, mid-range. The outputs are left unloaded because the input sees only the
* first inverter either way.
xpredrive_main main 0 0 0 vdd main_up main_down vdd 0 predrv_main
xpredrive_post post post_up post_down vdd 0 predrv_post

* WIRE ON BENCH NETS
* 0.15 fF for each load pin that the net reaches in the lane (build/spice/pins.txt and the lane
* deck's nets between blocks): the clocks also reach the strobe's 4:1, and CK2G the logic's clock
* root (BUFx4_ASAP7_75t_R, 0.58 fF in the flow's FF Liberty).
cwire_ck0 ck0 0 {0.15f*wire*3}
cwire_ck90 ck90 0 {0.15f*wire*6}
cwire_ck180 ck180 0 {0.15f*wire*3}
cwire_ck270 ck270 0 {0.15f*wire*5}
cwire_rst rst 0 {0.15f*wire*1}
cwire_ck2g ck2g 0 {0.15f*wire*2}
cclock_root ck2g 0 0.58f
cwire_main main 0 {0.15f*wire*1}
cwire_post post 0 {0.15f*wire*1}
cwire_d0 d0 0 {0.15f*wire}
cwire_d1 d1 0 {0.15f*wire}
cwire_d2 d2 0 {0.15f*wire}
cwire_d3 d3 0 {0.15f*wire}
cwire_d4 d4 0 {0.15f*wire}
cwire_d5 d5 0 {0.15f*wire}
cwire_d6 d6 0 {0.15f*wire}
cwire_d7 d7 0 {0.15f*wire}

* A 1 ps step limit gives the figures of a 0.5 ps run within 0.05 ps in two thirds of the time.
.tran 1p 7.3n 0 1p
.save v(ck0) v(ck90) v(ck180) v(ck270) v(ck2g) v(main) v(post)
.save v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.r0) v(xser.r1) v(xser.r2) v(xser.r3)
.save i(vck0) i(vck90) i(vck180) i(vck270) v(vdd)

.control
run
set wr_singlescale
wrdata dr1_serializer.txt v(ck0) v(ck90) v(ck180) v(ck270) v(ck2g) v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.r0) v(xser.r1) v(xser.r2) v(xser.r3) v(main) v(post) i(vck0) i(vck90) i(vck180) i(vck270) v(vdd)
.endc
.end
