v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {Clock to q must stay between 20 ps and one UI less 20 ps at every corner. Streams 1 and 3} -400 -300 0 0 0.25 0.25 {}
T {change after their post-cursor UI ends on this edge, streams 0 and 2 before their main UI opens.} -400 -270 0 0 0.25 0.25 {}
T {All devices are slvt, whose ss to ff delay ratio is the smallest of the kit's flavours.} -400 -240 0 0 0.25 0.25 {}
T {CLOCK INVERTERS} -120 -90 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {1 fin: sets clock to q, four latch gates} -60 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: sets clock to q, four latch gates} 300 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 260 0 0 {name=N3 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 230 2 0 {name=l9 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 290 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: sets clock to q, four latch gates} -60 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 260 0 0 {name=N4 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 230 2 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 340 260 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 290 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 260 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: sets clock to q, four latch gates} 300 305 0 0 0.2 0.2 {}
T {MASTER} -120 430 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 520 0 0 {name=N5 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 490 2 0 {name=l17 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 550 2 0 {name=l19 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 520 2 0 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: one inverter load} -60 565 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 520 0 0 {name=N6 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 490 2 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 520 0 0 {name=l22 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 550 2 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 520 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: one inverter load} 300 565 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 780 0 0 {name=N7 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 750 2 0 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 780 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 810 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 2 0 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: slave pass gate and keeper} -60 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 780 0 0 {name=N8 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 750 2 0 {name=l29 sig_type=std_logic lab=m2}
C {lab_pin.sym} 340 780 0 0 {name=l30 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 810 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 780 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: slave pass gate and keeper} 300 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1040 0 0 {name=N9 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1010 2 0 {name=l33 sig_type=std_logic lab=mkeep_p}
C {lab_pin.sym} -20 1040 0 0 {name=l34 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 1070 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: keeper only} -60 1085 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1040 0 0 {name=N10 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 1010 2 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 340 1040 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 1070 2 0 {name=l39 sig_type=std_logic lab=mkeep_p}
C {lab_pin.sym} 380 1040 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: keeper only} 300 1085 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 1040 0 0 {name=N11 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1010 2 0 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 1040 0 0 {name=l42 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 740 1070 2 0 {name=l43 sig_type=std_logic lab=mkeep_n}
C {lab_pin.sym} 740 1040 2 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: keeper only} 660 1085 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1040 0 0 {name=N12 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1100 1010 2 0 {name=l45 sig_type=std_logic lab=mkeep_n}
C {lab_pin.sym} 1060 1040 0 0 {name=l46 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1100 1070 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1040 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: keeper only} 1020 1085 0 0 0.2 0.2 {}
T {SLAVE} -120 1210 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=N13 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1270 2 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 1300 0 0 {name=l50 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 1330 2 0 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1300 2 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: two inverter loads} -60 1345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1300 0 0 {name=N14 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 1270 2 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 340 1300 0 0 {name=l54 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 1330 2 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 1300 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: two inverter loads} 300 1345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1560 0 0 {name=N15 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1530 2 0 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1560 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1590 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 2 0 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: keeper gate only} -60 1605 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1560 0 0 {name=N16 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 1530 2 0 {name=l61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 340 1560 0 0 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 1590 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1560 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: keeper gate only} 300 1605 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1820 0 0 {name=N17 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1790 2 0 {name=l65 sig_type=std_logic lab=skeep_p}
C {lab_pin.sym} -20 1820 0 0 {name=l66 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1850 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {1 fin: keeper only} -60 1865 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1820 0 0 {name=N18 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 1790 2 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 1820 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 1850 2 0 {name=l71 sig_type=std_logic lab=skeep_p}
C {lab_pin.sym} 380 1820 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: keeper only} 300 1865 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 1820 0 0 {name=N19 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1790 2 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 1820 0 0 {name=l74 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 740 1850 2 0 {name=l75 sig_type=std_logic lab=skeep_n}
C {lab_pin.sym} 740 1820 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: keeper only} 660 1865 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1820 0 0 {name=N20 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1100 1790 2 0 {name=l77 sig_type=std_logic lab=skeep_n}
C {lab_pin.sym} 1060 1820 0 0 {name=l78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 1850 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1820 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: keeper only} 1020 1865 0 0 0.2 0.2 {}
T {OUTPUT} -120 1990 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2080 0 0 {name=N21 model=nmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 2050 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 2080 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 2110 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 2 0 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: two nand3 inputs, clock to q 22 ps at ff and 35 ps at ss} -60 2125 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 2080 0 0 {name=N22 model=pmos_slvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 2050 2 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 2080 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 2110 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2080 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: two nand3 inputs, clock to q 22 ps at ff and 35 ps at ss} 300 2125 0 0 0.2 0.2 {}
