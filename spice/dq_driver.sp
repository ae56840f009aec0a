.subckt dq_driver dp dn dpp dnp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ffe0 ffe1 ffe2 ffe3 pad vddq vssq vdd vss

* MAIN GROUPS
* The logic's main code is the ZQ code less the post-cursor units, so main and FFE groups together
* hold the units that ZQ enabled. A group of 2^k unit legs is one leg instance with mult=2^k; the
* multiplier reaches every device and resistor of the leg, because an X-line m does not scale the
* OSDI FinFETs.
xmain0 dp dn pu0 pd0 pad vddq vssq vdd vss leg mult=1
xmain1 dp dn pu1 pd1 pad vddq vssq vdd vss leg mult=2
xmain2 dp dn pu2 pd2 pad vddq vssq vdd vss leg mult=4
xmain3 dp dn pu3 pd3 pad vddq vssq vdd vss leg mult=8
xmain4 dp dn pu4 pd4 pad vddq vssq vdd vss leg mult=16
xmain5 dp dn pu5 pd5 pad vddq vssq vdd vss leg mult=32

* FFE GROUPS
* A post-cursor unit takes both enables from one bit, so it leaves the main code on both sides.
xffe0 dpp dnp ffe0 ffe0 pad vddq vssq vdd vss leg mult=1
xffe1 dpp dnp ffe1 ffe1 pad vddq vssq vdd vss leg mult=2
xffe2 dpp dnp ffe2 ffe2 pad vddq vssq vdd vss leg mult=4
xffe3 dpp dnp ffe3 ffe3 pad vddq vssq vdd vss leg mult=8
.ends
