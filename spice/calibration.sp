.subckt calibration zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_pin
+ dq sel_dq sel_zqpu sel_zqpd sel_ref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 cmp_clk cmp_out
+ vddq vssq vdd vss

xzq zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_pin zq_pd zq_ref
+ vddq vssq vdd vss zq_replica
xmon dq zq_pin zq_pd zq_ref sel_dq sel_zqpu sel_zqpd sel_ref
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 cmp_clk cmp_out vddq vdd vss monitor
.ends calibration
