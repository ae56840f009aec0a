v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck90}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck180}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck270}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {opin.sym} -400 200 0 0 {name=p6 lab=y_c}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {mux41's devices and sizes with every data input high, so the clock pins load as one mux41} -400 -300 0 0 0.25 0.25 {}
T {does and DQS_t keeps the delay of the DQ's 4:1. Branch k is low from clock k's rise to the} -400 -270 0 0 0.25 0.25 {}
T {next clock's rise. Windows 0 and 2 raise DQS_t, windows 1 and 3 raise DQS_c, so one clock} -400 -240 0 0 0.25 0.25 {}
T {edge switches both outputs at every UI boundary.} -400 -210 0 0 0.25 0.25 {}
T {CK0 CLOSING EDGE} -120 -90 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=close0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: one nand3 pair, as in mux41} -60 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=close0}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: one nand3 pair, as in mux41} 300 45 0 0 0.2 0.2 {}
T {CK0 OPENING EDGE} -120 170 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 260 0 0 {name=N3 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 230 2 0 {name=l9 sig_type=std_logic lab=ck0}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 2 0 {name=l11 sig_type=std_logic lab=open0}
C {lab_pin.sym} 20 260 2 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: always on, matches the closing inverter} -60 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 260 0 0 {name=N4 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 230 2 0 {name=l13 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 340 260 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 290 2 0 {name=l15 sig_type=std_logic lab=open0}
C {lab_pin.sym} 380 260 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: always on} 300 305 0 0 0.2 0.2 {}
T {CK90 CLOSING EDGE} -120 430 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 520 0 0 {name=N5 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 490 2 0 {name=l17 sig_type=std_logic lab=close1}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 20 550 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: one nand3 pair, as in mux41} -60 565 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 520 0 0 {name=N6 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 490 2 0 {name=l21 sig_type=std_logic lab=close1}
C {lab_pin.sym} 340 520 0 0 {name=l22 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 380 550 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 520 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: one nand3 pair, as in mux41} 300 565 0 0 0.2 0.2 {}
T {CK90 OPENING EDGE} -120 690 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 780 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 750 2 0 {name=l25 sig_type=std_logic lab=ck90}
C {lab_pin.sym} -20 780 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 810 2 0 {name=l27 sig_type=std_logic lab=open1}
C {lab_pin.sym} 20 780 2 0 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: always on, matches the closing inverter} -60 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 780 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 750 2 0 {name=l29 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 340 780 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 810 2 0 {name=l31 sig_type=std_logic lab=open1}
C {lab_pin.sym} 380 780 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: always on} 300 825 0 0 0.2 0.2 {}
T {CK180 CLOSING EDGE} -120 950 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1040 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1010 2 0 {name=l33 sig_type=std_logic lab=close2}
C {lab_pin.sym} -20 1040 0 0 {name=l34 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 20 1070 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 2 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: one nand3 pair, as in mux41} -60 1085 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1040 0 0 {name=N10 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 1010 2 0 {name=l37 sig_type=std_logic lab=close2}
C {lab_pin.sym} 340 1040 0 0 {name=l38 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 380 1070 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1040 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins: one nand3 pair, as in mux41} 300 1085 0 0 0.2 0.2 {}
T {CK180 OPENING EDGE} -120 1210 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1270 2 0 {name=l41 sig_type=std_logic lab=ck180}
C {lab_pin.sym} -20 1300 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1330 2 0 {name=l43 sig_type=std_logic lab=open2}
C {lab_pin.sym} 20 1300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: always on, matches the closing inverter} -60 1345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1300 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 1270 2 0 {name=l45 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 340 1300 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1330 2 0 {name=l47 sig_type=std_logic lab=open2}
C {lab_pin.sym} 380 1300 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: always on} 300 1345 0 0 0.2 0.2 {}
T {CK270 CLOSING EDGE} -120 1470 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1560 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1530 2 0 {name=l49 sig_type=std_logic lab=close3}
C {lab_pin.sym} -20 1560 0 0 {name=l50 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 20 1590 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 2 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: one nand3 pair, as in mux41} -60 1605 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1560 0 0 {name=N14 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 1530 2 0 {name=l53 sig_type=std_logic lab=close3}
C {lab_pin.sym} 340 1560 0 0 {name=l54 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 380 1590 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1560 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins: one nand3 pair, as in mux41} 300 1605 0 0 0.2 0.2 {}
T {CK270 OPENING EDGE} -120 1730 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1820 0 0 {name=N15 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1790 2 0 {name=l57 sig_type=std_logic lab=ck270}
C {lab_pin.sym} -20 1820 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1850 2 0 {name=l59 sig_type=std_logic lab=open3}
C {lab_pin.sym} 20 1820 2 0 {name=l60 sig_type=std_logic lab=vss}
T {2 fins: always on, matches the closing inverter} -60 1865 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1820 0 0 {name=N16 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 1790 2 0 {name=l61 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 340 1820 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1850 2 0 {name=l63 sig_type=std_logic lab=open3}
C {lab_pin.sym} 380 1820 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {2 fins: always on} 300 1865 0 0 0.2 0.2 {}
T {BRANCH 0} -120 1990 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2080 0 0 {name=N17 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 2050 2 0 {name=l65 sig_type=std_logic lab=branch0}
C {lab_pin.sym} -20 2080 0 0 {name=l66 sig_type=std_logic lab=open0}
C {lab_pin.sym} 20 2110 2 0 {name=l67 sig_type=std_logic lab=branch0_1}
C {lab_pin.sym} 20 2080 2 0 {name=l68 sig_type=std_logic lab=vss}
T {3 fins: three in series} -60 2125 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2080 0 0 {name=N18 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 2050 2 0 {name=l69 sig_type=std_logic lab=branch0_1}
C {lab_pin.sym} 340 2080 0 0 {name=l70 sig_type=std_logic lab=close1}
C {lab_pin.sym} 380 2110 2 0 {name=l71 sig_type=std_logic lab=branch0_2}
C {lab_pin.sym} 380 2080 2 0 {name=l72 sig_type=std_logic lab=vss}
T {3 fins: three in series} 300 2125 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 2080 0 0 {name=N19 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 740 2050 2 0 {name=l73 sig_type=std_logic lab=branch0_2}
C {lab_pin.sym} 700 2080 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2110 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2080 2 0 {name=l76 sig_type=std_logic lab=vss}
T {3 fins: three in series, the data input held on} 660 2125 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2080 0 0 {name=N20 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1100 2050 2 0 {name=l77 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 1060 2080 0 0 {name=l78 sig_type=std_logic lab=open0}
C {lab_pin.sym} 1100 2110 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2080 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1020 2125 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2080 0 0 {name=N21 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 2050 2 0 {name=l81 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 1420 2080 0 0 {name=l82 sig_type=std_logic lab=close1}
C {lab_pin.sym} 1460 2110 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2080 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1380 2125 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2080 0 0 {name=N22 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 2050 2 0 {name=l85 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 1780 2080 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2110 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2080 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {2 fins: the data input's pull-up, held off} 1740 2125 0 0 0.2 0.2 {}
T {BRANCH 1} -120 2250 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2340 0 0 {name=N23 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 2310 2 0 {name=l89 sig_type=std_logic lab=branch1}
C {lab_pin.sym} -20 2340 0 0 {name=l90 sig_type=std_logic lab=open1}
C {lab_pin.sym} 20 2370 2 0 {name=l91 sig_type=std_logic lab=branch1_1}
C {lab_pin.sym} 20 2340 2 0 {name=l92 sig_type=std_logic lab=vss}
T {3 fins: three in series} -60 2385 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2340 0 0 {name=N24 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 2310 2 0 {name=l93 sig_type=std_logic lab=branch1_1}
C {lab_pin.sym} 340 2340 0 0 {name=l94 sig_type=std_logic lab=close2}
C {lab_pin.sym} 380 2370 2 0 {name=l95 sig_type=std_logic lab=branch1_2}
C {lab_pin.sym} 380 2340 2 0 {name=l96 sig_type=std_logic lab=vss}
T {3 fins: three in series} 300 2385 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 2340 0 0 {name=N25 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 740 2310 2 0 {name=l97 sig_type=std_logic lab=branch1_2}
C {lab_pin.sym} 700 2340 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2370 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2340 2 0 {name=l100 sig_type=std_logic lab=vss}
T {3 fins: three in series, the data input held on} 660 2385 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2340 0 0 {name=N26 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1100 2310 2 0 {name=l101 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1060 2340 0 0 {name=l102 sig_type=std_logic lab=open1}
C {lab_pin.sym} 1100 2370 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2340 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1020 2385 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2340 0 0 {name=N27 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 2310 2 0 {name=l105 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1420 2340 0 0 {name=l106 sig_type=std_logic lab=close2}
C {lab_pin.sym} 1460 2370 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2340 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1380 2385 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2340 0 0 {name=N28 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 2310 2 0 {name=l109 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1780 2340 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2370 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2340 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins: the data input's pull-up, held off} 1740 2385 0 0 0.2 0.2 {}
T {BRANCH 2} -120 2510 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2600 0 0 {name=N29 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 2570 2 0 {name=l113 sig_type=std_logic lab=branch2}
C {lab_pin.sym} -20 2600 0 0 {name=l114 sig_type=std_logic lab=open2}
C {lab_pin.sym} 20 2630 2 0 {name=l115 sig_type=std_logic lab=branch2_1}
C {lab_pin.sym} 20 2600 2 0 {name=l116 sig_type=std_logic lab=vss}
T {3 fins: three in series} -60 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2600 0 0 {name=N30 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 2570 2 0 {name=l117 sig_type=std_logic lab=branch2_1}
C {lab_pin.sym} 340 2600 0 0 {name=l118 sig_type=std_logic lab=close3}
C {lab_pin.sym} 380 2630 2 0 {name=l119 sig_type=std_logic lab=branch2_2}
C {lab_pin.sym} 380 2600 2 0 {name=l120 sig_type=std_logic lab=vss}
T {3 fins: three in series} 300 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 2600 0 0 {name=N31 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 740 2570 2 0 {name=l121 sig_type=std_logic lab=branch2_2}
C {lab_pin.sym} 700 2600 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2630 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2600 2 0 {name=l124 sig_type=std_logic lab=vss}
T {3 fins: three in series, the data input held on} 660 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2600 0 0 {name=N32 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1100 2570 2 0 {name=l125 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 1060 2600 0 0 {name=l126 sig_type=std_logic lab=open2}
C {lab_pin.sym} 1100 2630 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2600 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1020 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2600 0 0 {name=N33 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 2570 2 0 {name=l129 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 1420 2600 0 0 {name=l130 sig_type=std_logic lab=close3}
C {lab_pin.sym} 1460 2630 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2600 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1380 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2600 0 0 {name=N34 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 2570 2 0 {name=l133 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 1780 2600 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2630 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2600 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {2 fins: the data input's pull-up, held off} 1740 2645 0 0 0.2 0.2 {}
T {BRANCH 3} -120 2770 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2860 0 0 {name=N35 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 2830 2 0 {name=l137 sig_type=std_logic lab=branch3}
C {lab_pin.sym} -20 2860 0 0 {name=l138 sig_type=std_logic lab=open3}
C {lab_pin.sym} 20 2890 2 0 {name=l139 sig_type=std_logic lab=branch3_1}
C {lab_pin.sym} 20 2860 2 0 {name=l140 sig_type=std_logic lab=vss}
T {3 fins: three in series} -60 2905 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2860 0 0 {name=N36 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 2830 2 0 {name=l141 sig_type=std_logic lab=branch3_1}
C {lab_pin.sym} 340 2860 0 0 {name=l142 sig_type=std_logic lab=close0}
C {lab_pin.sym} 380 2890 2 0 {name=l143 sig_type=std_logic lab=branch3_2}
C {lab_pin.sym} 380 2860 2 0 {name=l144 sig_type=std_logic lab=vss}
T {3 fins: three in series} 300 2905 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 2860 0 0 {name=N37 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 740 2830 2 0 {name=l145 sig_type=std_logic lab=branch3_2}
C {lab_pin.sym} 700 2860 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2890 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2860 2 0 {name=l148 sig_type=std_logic lab=vss}
T {3 fins: three in series, the data input held on} 660 2905 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2860 0 0 {name=N38 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1100 2830 2 0 {name=l149 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 1060 2860 0 0 {name=l150 sig_type=std_logic lab=open3}
C {lab_pin.sym} 1100 2890 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2860 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1020 2905 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2860 0 0 {name=N39 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 2830 2 0 {name=l153 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 1420 2860 0 0 {name=l154 sig_type=std_logic lab=close0}
C {lab_pin.sym} 1460 2890 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2860 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {2 fins: one nand2 input} 1380 2905 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2860 0 0 {name=N40 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 2830 2 0 {name=l157 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 1780 2860 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2890 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2860 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {2 fins: the data input's pull-up, held off} 1740 2905 0 0 0.2 0.2 {}
T {EVEN WINDOWS} -120 3030 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 3120 0 0 {name=N41 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 3090 2 0 {name=l161 sig_type=std_logic lab=even}
C {lab_pin.sym} -20 3120 0 0 {name=l162 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 20 3150 2 0 {name=l163 sig_type=std_logic lab=even_1}
C {lab_pin.sym} 20 3120 2 0 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: two stacks of two in series, inputs swapped so both edges see the same stack} -60 3165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 3120 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 3090 2 0 {name=l165 sig_type=std_logic lab=even_1}
C {lab_pin.sym} 340 3120 0 0 {name=l166 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 380 3150 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3120 2 0 {name=l168 sig_type=std_logic lab=vss}
T {1 fin: two stacks of two in series, inputs swapped so both edges see the same stack} 300 3165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 3120 0 0 {name=N55 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 3090 2 0 {name=l169 sig_type=std_logic lab=even}
C {lab_pin.sym} 700 3120 0 0 {name=l170 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 740 3150 2 0 {name=l171 sig_type=std_logic lab=even_2}
C {lab_pin.sym} 740 3120 2 0 {name=l172 sig_type=std_logic lab=vss}
T {1 fin: swapped stack, branch2 on top} 660 3165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 3120 0 0 {name=N56 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1100 3090 2 0 {name=l173 sig_type=std_logic lab=even_2}
C {lab_pin.sym} 1060 3120 0 0 {name=l174 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 1100 3150 2 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3120 2 0 {name=l176 sig_type=std_logic lab=vss}
T {1 fin: swapped stack, branch0 below} 1020 3165 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 3120 0 0 {name=N43 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 3090 2 0 {name=l177 sig_type=std_logic lab=even}
C {lab_pin.sym} 1420 3120 0 0 {name=l178 sig_type=std_logic lab=branch0}
C {lab_pin.sym} 1460 3150 2 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3120 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {2 fins: one nor2 input} 1380 3165 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 3120 0 0 {name=N44 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 3090 2 0 {name=l181 sig_type=std_logic lab=even}
C {lab_pin.sym} 1780 3120 0 0 {name=l182 sig_type=std_logic lab=branch2}
C {lab_pin.sym} 1820 3150 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3120 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {2 fins: one nor2 input} 1740 3165 0 0 0.2 0.2 {}
T {ODD WINDOWS} -120 3290 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 3380 0 0 {name=N45 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 3350 2 0 {name=l185 sig_type=std_logic lab=odd}
C {lab_pin.sym} -20 3380 0 0 {name=l186 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 20 3410 2 0 {name=l187 sig_type=std_logic lab=odd_1}
C {lab_pin.sym} 20 3380 2 0 {name=l188 sig_type=std_logic lab=vss}
T {1 fin: two stacks of two in series, inputs swapped so both edges see the same stack} -60 3425 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 3380 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 3350 2 0 {name=l189 sig_type=std_logic lab=odd_1}
C {lab_pin.sym} 340 3380 0 0 {name=l190 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 380 3410 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3380 2 0 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: two stacks of two in series, inputs swapped so both edges see the same stack} 300 3425 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 3380 0 0 {name=N57 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 3350 2 0 {name=l193 sig_type=std_logic lab=odd}
C {lab_pin.sym} 700 3380 0 0 {name=l194 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 740 3410 2 0 {name=l195 sig_type=std_logic lab=odd_2}
C {lab_pin.sym} 740 3380 2 0 {name=l196 sig_type=std_logic lab=vss}
T {1 fin: swapped stack, branch3 on top} 660 3425 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 3380 0 0 {name=N58 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1100 3350 2 0 {name=l197 sig_type=std_logic lab=odd_2}
C {lab_pin.sym} 1060 3380 0 0 {name=l198 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1100 3410 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3380 2 0 {name=l200 sig_type=std_logic lab=vss}
T {1 fin: swapped stack, branch1 below} 1020 3425 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 3380 0 0 {name=N47 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1460 3350 2 0 {name=l201 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1420 3380 0 0 {name=l202 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1460 3410 2 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3380 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {2 fins: one nor2 input} 1380 3425 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 3380 0 0 {name=N48 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 3350 2 0 {name=l205 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1780 3380 0 0 {name=l206 sig_type=std_logic lab=branch3}
C {lab_pin.sym} 1820 3410 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3380 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {2 fins: one nor2 input} 1740 3425 0 0 0.2 0.2 {}
T {DQS_T WINDOW GATE} -120 3550 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 3640 0 0 {name=N49 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 3610 2 0 {name=l209 sig_type=std_logic lab=anyb}
C {lab_pin.sym} -20 3640 0 0 {name=l210 sig_type=std_logic lab=even}
C {lab_pin.sym} 20 3670 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3640 2 0 {name=l212 sig_type=std_logic lab=vss}
T {3 fins: sets the rise against the fall, as in mux41} -60 3685 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 3640 0 0 {name=N50 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 3610 2 0 {name=l213 sig_type=std_logic lab=anyb}
C {lab_pin.sym} 340 3640 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3670 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3640 2 0 {name=l216 sig_type=std_logic lab=vss}
T {3 fins: mux41's odd-window input, held off} 300 3685 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 3640 0 0 {name=N51 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 740 3610 2 0 {name=l217 sig_type=std_logic lab=anyb_mid}
C {lab_pin.sym} 700 3640 0 0 {name=l218 sig_type=std_logic lab=even}
C {lab_pin.sym} 740 3670 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 3640 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {4 fins: two stacks of two in series into 28 gate fins} 660 3685 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 3640 0 0 {name=N52 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1100 3610 2 0 {name=l221 sig_type=std_logic lab=anyb}
C {lab_pin.sym} 1060 3640 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3670 2 0 {name=l223 sig_type=std_logic lab=anyb_mid}
C {lab_pin.sym} 1100 3640 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {4 fins: mux41's odd-window input, held on} 1020 3685 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 3640 0 0 {name=N59 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1460 3610 2 0 {name=l225 sig_type=std_logic lab=anyb_mid2}
C {lab_pin.sym} 1420 3640 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 3670 2 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3640 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {4 fins: swapped stack, held on at the rail} 1380 3685 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 3640 0 0 {name=N60 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1820 3610 2 0 {name=l229 sig_type=std_logic lab=anyb}
C {lab_pin.sym} 1780 3640 0 0 {name=l230 sig_type=std_logic lab=even}
C {lab_pin.sym} 1820 3670 2 0 {name=l231 sig_type=std_logic lab=anyb_mid2}
C {lab_pin.sym} 1820 3640 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {4 fins: swapped stack, window input at the output} 1740 3685 0 0 0.2 0.2 {}
T {DQS_T OUTPUT} -120 3810 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 3900 0 0 {name=N53 model=nmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 20 3870 2 0 {name=l233 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 3900 0 0 {name=l234 sig_type=std_logic lab=anyb}
C {lab_pin.sym} 20 3930 2 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3900 2 0 {name=l236 sig_type=std_logic lab=vss}
T {14 fins: the DQ 4:1's 13 ps fall into 3.6 fF at ss} -60 3945 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 3900 0 0 {name=N54 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 380 3870 2 0 {name=l237 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 3900 0 0 {name=l238 sig_type=std_logic lab=anyb}
C {lab_pin.sym} 380 3930 2 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3900 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {14 fins: the DQ 4:1's 17 ps rise into 3.6 fF at ss} 300 3945 0 0 0.2 0.2 {}
T {DQS_C WINDOW GATE} -120 4070 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 4160 0 0 {name=N61 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 4130 2 0 {name=l241 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} -20 4160 0 0 {name=l242 sig_type=std_logic lab=odd}
C {lab_pin.sym} 20 4190 2 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4160 2 0 {name=l244 sig_type=std_logic lab=vss}
T {3 fins: the DQS_t stage's size, so both windows load alike} -60 4205 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 4160 0 0 {name=N62 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 4130 2 0 {name=l245 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} 340 4160 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4190 2 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4160 2 0 {name=l248 sig_type=std_logic lab=vss}
T {3 fins: held off, as N50} 300 4205 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 4160 0 0 {name=N63 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 740 4130 2 0 {name=l249 sig_type=std_logic lab=anyb_c_mid}
C {lab_pin.sym} 700 4160 0 0 {name=l250 sig_type=std_logic lab=odd}
C {lab_pin.sym} 740 4190 2 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 4160 2 0 {name=l252 sig_type=std_logic lab=vdd}
T {4 fins: the DQS_t stage's size} 660 4205 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 4160 0 0 {name=N64 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1100 4130 2 0 {name=l253 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} 1060 4160 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 4190 2 0 {name=l255 sig_type=std_logic lab=anyb_c_mid}
C {lab_pin.sym} 1100 4160 2 0 {name=l256 sig_type=std_logic lab=vdd}
T {4 fins: held on, as N52} 1020 4205 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 4160 0 0 {name=N65 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1460 4130 2 0 {name=l257 sig_type=std_logic lab=anyb_c_mid2}
C {lab_pin.sym} 1420 4160 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 4190 2 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 4160 2 0 {name=l260 sig_type=std_logic lab=vdd}
T {4 fins: held on, as N59} 1380 4205 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 4160 0 0 {name=N66 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1820 4130 2 0 {name=l261 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} 1780 4160 0 0 {name=l262 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1820 4190 2 0 {name=l263 sig_type=std_logic lab=anyb_c_mid2}
C {lab_pin.sym} 1820 4160 2 0 {name=l264 sig_type=std_logic lab=vdd}
T {4 fins: the DQS_t stage's size} 1740 4205 0 0 0.2 0.2 {}
T {DQS_C OUTPUT} -120 4330 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 4420 0 0 {name=N67 model=nmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 20 4390 2 0 {name=l265 sig_type=std_logic lab=y_c}
C {lab_pin.sym} -20 4420 0 0 {name=l266 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} 20 4450 2 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4420 2 0 {name=l268 sig_type=std_logic lab=vss}
T {14 fins: DQS_c switches as DQS_t does} -60 4465 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 4420 0 0 {name=N68 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 380 4390 2 0 {name=l269 sig_type=std_logic lab=y_c}
C {lab_pin.sym} 340 4420 0 0 {name=l270 sig_type=std_logic lab=anyb_c}
C {lab_pin.sym} 380 4450 2 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 4420 2 0 {name=l272 sig_type=std_logic lab=vdd}
T {14 fins: DQS_c switches as DQS_t does} 300 4465 0 0 0.2 0.2 {}
