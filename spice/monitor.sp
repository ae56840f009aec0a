.subckt monitor dq zqpu zqpd zqref sel_dq sel_zqpu sel_zqpd sel_ref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 cmp_clk cmp_out vddq vdd vss

* SELECT
* The switches need both gate phases, so each select gets its own inverter here.
Ninvp_dq selb_dq sel_dq vdd vdd pmos_lvt l=20n nfin=2
Ninvn_dq selb_dq sel_dq vss vss nmos_lvt l=20n nfin=2
Ninvp_zqpu selb_zqpu sel_zqpu vdd vdd pmos_lvt l=20n nfin=2
Ninvn_zqpu selb_zqpu sel_zqpu vss vss nmos_lvt l=20n nfin=2
Ninvp_zqpd selb_zqpd sel_zqpd vdd vdd pmos_lvt l=20n nfin=2
Ninvn_zqpd selb_zqpd sel_zqpd vss vss nmos_lvt l=20n nfin=2
Ninvp_ref selb_ref sel_ref vdd vdd pmos_lvt l=20n nfin=2
Ninvn_ref selb_ref sel_ref vss vss nmos_lvt l=20n nfin=2

xtg_dq dq tap sel_dq selb_dq vdd vss tgate
xtg_zqpu zqpu tap sel_zqpu selb_zqpu vdd vss tgate
xtg_zqpd zqpd tap sel_zqpd selb_zqpd vdd vss tgate
xtg_ref zqref tap sel_ref selb_ref vdd vss tgate

* FILTER
* 50k: the switch's on-resistance moves by under 0.2 % of the path between the POD levels
rseries tap filter1 {50k*rscale}
* 8 ns and 5 ns: 0.15 LSB ripple at ff, 0.1 LSB settling in 150 ns at ss
cfilter1 filter1 vss {160f*cscale}
rfilter2 filter1 filter2 {100k*rscale}
cfilter2 filter2 vss {50f*cscale}

* REFERENCE
* 180 ohm source: the ladder's code-dependent current then moves vlo by under 0.2 LSB
rtop vddq vlo {450*rscale}
rbottom vlo vss {300*rscale}
xref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 ref vddq vlo vdd vss r2r9

* COMPARATOR
* The comparator's clock edge kicks both inputs. rbalance equals the ladder's output resistance and the two
* capacitors dominate the input nodes, so the kick is common mode and the offset stays flat over the range.
rbalance filter2 sense {200k*rscale}
csense sense vss {1f*cscale}
cref ref vss {1f*cscale}
xcmp sense ref cmp_clk cmp_out cmp_outb vdd vss cmp
.ends
