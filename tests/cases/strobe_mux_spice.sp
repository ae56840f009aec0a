* The hand-written strobe 4:1 that cells/strobe_mux.sch replaced, as spice/strobe_tx.sp held it
.subckt strobe_mux ck0 ck90 ck180 ck270 y y_c vdd vss

* CLOCK INPUTS AND WINDOW BRANCHES
* These are mux41's devices and sizes with every data input high, so the clock pins load exactly as
* one mux41 does and DQS_t keeps the delay of the DQ's 4:1. Branch k is low from clock k's edge to
* the next clock's edge.
N1 close0 ck0 vss vss nmos_lvt l=20n nfin=2
N2 close0 ck0 vdd vdd pmos_lvt l=20n nfin=2
N3 ck0 vdd open0 vss nmos_lvt l=20n nfin=2
N4 ck0 vss open0 vdd pmos_lvt l=20n nfin=2
N5 close1 ck90 vss vss nmos_lvt l=20n nfin=2
N6 close1 ck90 vdd vdd pmos_lvt l=20n nfin=2
N7 ck90 vdd open1 vss nmos_lvt l=20n nfin=2
N8 ck90 vss open1 vdd pmos_lvt l=20n nfin=2
N9 close2 ck180 vss vss nmos_lvt l=20n nfin=2
N10 close2 ck180 vdd vdd pmos_lvt l=20n nfin=2
N11 ck180 vdd open2 vss nmos_lvt l=20n nfin=2
N12 ck180 vss open2 vdd pmos_lvt l=20n nfin=2
N13 close3 ck270 vss vss nmos_lvt l=20n nfin=2
N14 close3 ck270 vdd vdd pmos_lvt l=20n nfin=2
N15 ck270 vdd open3 vss nmos_lvt l=20n nfin=2
N16 ck270 vss open3 vdd pmos_lvt l=20n nfin=2
N17 branch0 open0 branch0_1 vss nmos_lvt l=20n nfin=3
N18 branch0_1 close1 branch0_2 vss nmos_lvt l=20n nfin=3
N19 branch0_2 vdd vss vss nmos_lvt l=20n nfin=3
N20 branch0 open0 vdd vdd pmos_lvt l=20n nfin=2
N21 branch0 close1 vdd vdd pmos_lvt l=20n nfin=2
N22 branch0 vdd vdd vdd pmos_lvt l=20n nfin=2
N23 branch1 open1 branch1_1 vss nmos_lvt l=20n nfin=3
N24 branch1_1 close2 branch1_2 vss nmos_lvt l=20n nfin=3
N25 branch1_2 vdd vss vss nmos_lvt l=20n nfin=3
N26 branch1 open1 vdd vdd pmos_lvt l=20n nfin=2
N27 branch1 close2 vdd vdd pmos_lvt l=20n nfin=2
N28 branch1 vdd vdd vdd pmos_lvt l=20n nfin=2
N29 branch2 open2 branch2_1 vss nmos_lvt l=20n nfin=3
N30 branch2_1 close3 branch2_2 vss nmos_lvt l=20n nfin=3
N31 branch2_2 vdd vss vss nmos_lvt l=20n nfin=3
N32 branch2 open2 vdd vdd pmos_lvt l=20n nfin=2
N33 branch2 close3 vdd vdd pmos_lvt l=20n nfin=2
N34 branch2 vdd vdd vdd pmos_lvt l=20n nfin=2
N35 branch3 open3 branch3_1 vss nmos_lvt l=20n nfin=3
N36 branch3_1 close0 branch3_2 vss nmos_lvt l=20n nfin=3
N37 branch3_2 vdd vss vss nmos_lvt l=20n nfin=3
N38 branch3 open3 vdd vdd pmos_lvt l=20n nfin=2
N39 branch3 close0 vdd vdd pmos_lvt l=20n nfin=2
N40 branch3 vdd vdd vdd pmos_lvt l=20n nfin=2

* EVEN AND ODD WINDOWS
* mux41's sizes. Windows 0 and 2 raise DQS_t, windows 1 and 3 raise DQS_c.
N41 even branch0 even_1 vss nmos_lvt l=20n nfin=1
N42 even_1 branch2 vss vss nmos_lvt l=20n nfin=1
N55 even branch2 even_2 vss nmos_lvt l=20n nfin=1
N56 even_2 branch0 vss vss nmos_lvt l=20n nfin=1
N43 even branch0 vdd vdd pmos_lvt l=20n nfin=2
N44 even branch2 vdd vdd pmos_lvt l=20n nfin=2
N45 odd branch1 odd_1 vss nmos_lvt l=20n nfin=1
N46 odd_1 branch3 vss vss nmos_lvt l=20n nfin=1
N57 odd branch3 odd_2 vss nmos_lvt l=20n nfin=1
N58 odd_2 branch1 vss vss nmos_lvt l=20n nfin=1
N47 odd branch1 vdd vdd pmos_lvt l=20n nfin=2
N48 odd branch3 vdd vdd pmos_lvt l=20n nfin=2

* DQS_T OUTPUT
* mux41's output stage with its odd-window input held low, so DQS_t switches as the DQ's 4:1 does.
N49 anyb even vss vss nmos_lvt l=20n nfin=3
N50 anyb vss vss vss nmos_lvt l=20n nfin=3
N51 anyb_mid even vdd vdd pmos_lvt l=20n nfin=4
N52 anyb vss anyb_mid vdd pmos_lvt l=20n nfin=4
N59 anyb_mid2 vss vdd vdd pmos_lvt l=20n nfin=4
N60 anyb even anyb_mid2 vdd pmos_lvt l=20n nfin=4
N53 y anyb vss vss nmos_lvt l=20n nfin=14
N54 y anyb vdd vdd pmos_lvt l=20n nfin=14

* DQS_C OUTPUT
* 3, 4 and 14 fins: the DQS_t stage's sizes on the odd windows, so both outputs load their windows
* and switch alike.
N61 anyb_c odd vss vss nmos_lvt l=20n nfin=3
N62 anyb_c vss vss vss nmos_lvt l=20n nfin=3
N63 anyb_c_mid odd vdd vdd pmos_lvt l=20n nfin=4
N64 anyb_c vss anyb_c_mid vdd pmos_lvt l=20n nfin=4
N65 anyb_c_mid2 vss vdd vdd pmos_lvt l=20n nfin=4
N66 anyb_c odd anyb_c_mid2 vdd pmos_lvt l=20n nfin=4
N67 y_c anyb_c vss vss nmos_lvt l=20n nfin=14
N68 y_c anyb_c vdd vdd pmos_lvt l=20n nfin=14
.ends strobe_mux
