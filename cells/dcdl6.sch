v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=c0}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=c1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=c2}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=c3}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=c4}
C {ipin.sym} -300 10 0 0 {name=p8 lab=c5}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vss}
T {DELAY STAGES} 0 -330 0 0 0.4 0.4 {}
T {stage1 and stage3 fall on a rising output edge and carry every load, because an NMOS gate load on a falling node adds nearly the same delay at ss and at ff} 0 -300 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 440 -200 0 0 {name=N1 model=pmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 460 -230 2 0 {name=l1 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 460 -170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 fins: sets the falling output edge, keeps the duty inside 25-75 %} 500 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 -100 0 0 {name=N2 model=nmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 460 -130 2 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 460 -70 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {10 fins: pull-down of a loaded node, a 10-fin unit gives 0.37 ps at ss} 500 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 880 -200 0 0 {name=N3 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 900 -230 2 0 {name=l9 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 900 -170 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {8 fins: sharp rise into the next pull-down} 940 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 -100 0 0 {name=N4 model=nmos_slvt l=20n nfin=4 m=1}
C {lab_pin.sym} 900 -130 2 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 860 -100 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 900 -70 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: falling output edge only} 940 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1320 -200 0 0 {name=N5 model=pmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 1340 -230 2 0 {name=l17 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1300 -200 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1340 -170 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -200 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 fins: sets the falling output edge, keeps the duty inside 25-75 %} 1380 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 -100 0 0 {name=N6 model=nmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 1340 -130 2 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1300 -100 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1340 -70 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -100 2 0 {name=l24 sig_type=std_logic lab=vss}
T {10 fins: pull-down of a loaded node, a 10-fin unit gives 0.37 ps at ss} 1380 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 -200 0 0 {name=N7 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1780 -230 2 0 {name=l25 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1740 -200 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1780 -170 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {8 fins: sharp rise into the next pull-down} 1820 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 -100 0 0 {name=N8 model=nmos_slvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 -130 2 0 {name=l29 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1740 -100 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1780 -70 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {4 fins: falling output edge only} 1820 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 -200 0 0 {name=N9 model=pmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 2220 -230 2 0 {name=l33 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2180 -200 0 0 {name=l34 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 2220 -170 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -200 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {10 fins: taper into the output stage} 2260 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 -100 0 0 {name=N10 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2220 -130 2 0 {name=l37 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2180 -100 0 0 {name=l38 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 2220 -70 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -100 2 0 {name=l40 sig_type=std_logic lab=vss}
T {8 fins: taper into the output stage} 2260 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2640 -200 0 0 {name=N11 model=pmos_slvt l=20n nfin=28 m=1}
C {lab_pin.sym} 2660 -230 2 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 -200 0 0 {name=l42 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2660 -170 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -200 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {28 fins: 10 fF rises in 9 ps 20-80 at ss} 2700 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2640 -100 0 0 {name=N12 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 2660 -130 2 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 -100 0 0 {name=l46 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2660 -70 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -100 2 0 {name=l48 sig_type=std_logic lab=vss}
T {20 fins: 10 fF falls in 10 ps 20-80 at ss} 2700 -110 0 0 0.2 0.2 {}
T {SWITCHED LOADS} 0 180 0 0 0.4 0.4 {}
C {asap7/nfet.sym} 440 260 0 0 {name=N13 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 230 2 0 {name=l49 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 260 0 0 {name=l50 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 290 2 0 {name=l51 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 260 2 0 {name=l52 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 260 0 0 {name=N14 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 230 2 0 {name=l53 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 260 0 0 {name=l54 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 290 2 0 {name=l55 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 260 2 0 {name=l56 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 370 0 0 {name=N15 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 340 2 0 {name=l57 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 370 0 0 {name=l58 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 400 2 0 {name=l59 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 370 2 0 {name=l60 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 370 0 0 {name=N16 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 340 2 0 {name=l61 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 370 0 0 {name=l62 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 400 2 0 {name=l63 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 370 2 0 {name=l64 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 480 0 0 {name=N17 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 450 2 0 {name=l65 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 480 0 0 {name=l66 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 510 2 0 {name=l67 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 480 2 0 {name=l68 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 480 0 0 {name=N18 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 450 2 0 {name=l69 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 480 0 0 {name=l70 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 510 2 0 {name=l71 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 480 2 0 {name=l72 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 590 0 0 {name=N19 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 560 2 0 {name=l73 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 590 0 0 {name=l74 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 620 2 0 {name=l75 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 590 2 0 {name=l76 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 580 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 590 0 0 {name=N20 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 560 2 0 {name=l77 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 590 0 0 {name=l78 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 620 2 0 {name=l79 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 590 2 0 {name=l80 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 580 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 700 0 0 {name=N21 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 670 2 0 {name=l81 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 700 0 0 {name=l82 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 730 2 0 {name=l83 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 700 2 0 {name=l84 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 700 0 0 {name=N22 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 670 2 0 {name=l85 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 700 0 0 {name=l86 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 730 2 0 {name=l87 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 700 2 0 {name=l88 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 810 0 0 {name=N23 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 780 2 0 {name=l89 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 810 0 0 {name=l90 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 840 2 0 {name=l91 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 810 2 0 {name=l92 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 800 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 810 0 0 {name=N24 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 780 2 0 {name=l93 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 810 0 0 {name=l94 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 840 2 0 {name=l95 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 810 2 0 {name=l96 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 800 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 920 0 0 {name=N25 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 890 2 0 {name=l97 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 920 0 0 {name=l98 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 950 2 0 {name=l99 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 920 2 0 {name=l100 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 910 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 920 0 0 {name=N26 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 890 2 0 {name=l101 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 920 0 0 {name=l102 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 950 2 0 {name=l103 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 920 2 0 {name=l104 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 910 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1030 0 0 {name=N27 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1000 2 0 {name=l105 sig_type=std_logic lab=load5}
C {lab_pin.sym} 420 1030 0 0 {name=l106 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1060 2 0 {name=l107 sig_type=std_logic lab=load5}
C {lab_pin.sym} 460 1030 2 0 {name=l108 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 500 1020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1030 0 0 {name=N28 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1000 2 0 {name=l109 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1300 1030 0 0 {name=l110 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1060 2 0 {name=l111 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1340 1030 2 0 {name=l112 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c5, slices average the 10 mV mismatch} 1380 1020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1140 0 0 {name=N29 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1110 2 0 {name=l113 sig_type=std_logic lab=load4}
C {lab_pin.sym} 420 1140 0 0 {name=l114 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1170 2 0 {name=l115 sig_type=std_logic lab=load4}
C {lab_pin.sym} 460 1140 2 0 {name=l116 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 500 1130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1140 0 0 {name=N30 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1110 2 0 {name=l117 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1300 1140 0 0 {name=l118 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1170 2 0 {name=l119 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1340 1140 2 0 {name=l120 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 1380 1130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1250 0 0 {name=N31 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1220 2 0 {name=l121 sig_type=std_logic lab=load4}
C {lab_pin.sym} 420 1250 0 0 {name=l122 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1280 2 0 {name=l123 sig_type=std_logic lab=load4}
C {lab_pin.sym} 460 1250 2 0 {name=l124 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 500 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1250 0 0 {name=N32 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1220 2 0 {name=l125 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1300 1250 0 0 {name=l126 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1280 2 0 {name=l127 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1340 1250 2 0 {name=l128 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 1380 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1360 0 0 {name=N33 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1330 2 0 {name=l129 sig_type=std_logic lab=load4}
C {lab_pin.sym} 420 1360 0 0 {name=l130 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1390 2 0 {name=l131 sig_type=std_logic lab=load4}
C {lab_pin.sym} 460 1360 2 0 {name=l132 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 500 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1360 0 0 {name=N34 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1330 2 0 {name=l133 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1300 1360 0 0 {name=l134 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1390 2 0 {name=l135 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1340 1360 2 0 {name=l136 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 1380 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1470 0 0 {name=N35 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1440 2 0 {name=l137 sig_type=std_logic lab=load4}
C {lab_pin.sym} 420 1470 0 0 {name=l138 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1500 2 0 {name=l139 sig_type=std_logic lab=load4}
C {lab_pin.sym} 460 1470 2 0 {name=l140 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 500 1460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1470 0 0 {name=N36 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1440 2 0 {name=l141 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1300 1470 0 0 {name=l142 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1500 2 0 {name=l143 sig_type=std_logic lab=load4}
C {lab_pin.sym} 1340 1470 2 0 {name=l144 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c4, slices average the 10 mV mismatch} 1380 1460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1580 0 0 {name=N37 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1550 2 0 {name=l145 sig_type=std_logic lab=load3}
C {lab_pin.sym} 420 1580 0 0 {name=l146 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1610 2 0 {name=l147 sig_type=std_logic lab=load3}
C {lab_pin.sym} 460 1580 2 0 {name=l148 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c3, slices average the 10 mV mismatch} 500 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1580 0 0 {name=N38 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1550 2 0 {name=l149 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1300 1580 0 0 {name=l150 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1610 2 0 {name=l151 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1340 1580 2 0 {name=l152 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c3, slices average the 10 mV mismatch} 1380 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1690 0 0 {name=N39 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1660 2 0 {name=l153 sig_type=std_logic lab=load3}
C {lab_pin.sym} 420 1690 0 0 {name=l154 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1720 2 0 {name=l155 sig_type=std_logic lab=load3}
C {lab_pin.sym} 460 1690 2 0 {name=l156 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c3, slices average the 10 mV mismatch} 500 1680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1690 0 0 {name=N40 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1660 2 0 {name=l157 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1300 1690 0 0 {name=l158 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1720 2 0 {name=l159 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1340 1690 2 0 {name=l160 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c3, slices average the 10 mV mismatch} 1380 1680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1800 0 0 {name=N41 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 460 1770 2 0 {name=l161 sig_type=std_logic lab=load2}
C {lab_pin.sym} 420 1800 0 0 {name=l162 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1830 2 0 {name=l163 sig_type=std_logic lab=load2}
C {lab_pin.sym} 460 1800 2 0 {name=l164 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c2, slices average the 10 mV mismatch} 500 1790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1800 0 0 {name=N42 model=nmos_slvt l=20n nfin=20 m=1}
C {lab_pin.sym} 1340 1770 2 0 {name=l165 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1300 1800 0 0 {name=l166 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1830 2 0 {name=l167 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1340 1800 2 0 {name=l168 sig_type=std_logic lab=vss}
T {20 fins: a 2-LSB slice of c2, slices average the 10 mV mismatch} 1380 1790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 1910 0 0 {name=N43 model=nmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 460 1880 2 0 {name=l169 sig_type=std_logic lab=load1}
C {lab_pin.sym} 420 1910 0 0 {name=l170 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 1940 2 0 {name=l171 sig_type=std_logic lab=load1}
C {lab_pin.sym} 460 1910 2 0 {name=l172 sig_type=std_logic lab=vss}
T {10 fins: one LSB of c1 on each loaded node} 500 1900 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1910 0 0 {name=N44 model=nmos_slvt l=20n nfin=10 m=1}
C {lab_pin.sym} 1340 1880 2 0 {name=l173 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1300 1910 0 0 {name=l174 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 1940 2 0 {name=l175 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1340 1910 2 0 {name=l176 sig_type=std_logic lab=vss}
T {10 fins: one LSB of c1 on each loaded node} 1380 1900 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 2020 0 0 {name=N45 model=nmos_slvt l=20n nfin=11 m=1}
C {lab_pin.sym} 1340 1990 2 0 {name=l177 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1300 2020 0 0 {name=l178 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1340 2050 2 0 {name=l179 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1340 2020 2 0 {name=l180 sig_type=std_logic lab=vss}
T {11 fins: one LSB, 0.37 ps at ss; the extra fin evens the steps at every carry} 1380 2010 0 0 0.2 0.2 {}
T {CODE DRIVERS} 0 2180 0 0 0.4 0.4 {}
C {asap7/pfet.sym} 440 2280 0 0 {name=N46 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 460 2250 2 0 {name=l181 sig_type=std_logic lab=load0}
C {lab_pin.sym} 420 2280 0 0 {name=l182 sig_type=std_logic lab=c0}
C {lab_pin.sym} 460 2310 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 2280 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {1 fin: holds load0 high against the gates' coupling} 500 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 2380 0 0 {name=N47 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 460 2350 2 0 {name=l185 sig_type=std_logic lab=load0}
C {lab_pin.sym} 420 2380 0 0 {name=l186 sig_type=std_logic lab=c0}
C {lab_pin.sym} 460 2410 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2380 2 0 {name=l188 sig_type=std_logic lab=vss}
T {3 fins: about 1/3 fin per load fin, as for every bit} 500 2370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 880 2280 0 0 {name=N48 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 900 2250 2 0 {name=l189 sig_type=std_logic lab=load1}
C {lab_pin.sym} 860 2280 0 0 {name=l190 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 2310 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2280 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {2 fins: holds load1 high against the gates' coupling} 940 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 2380 0 0 {name=N49 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 900 2350 2 0 {name=l193 sig_type=std_logic lab=load1}
C {lab_pin.sym} 860 2380 0 0 {name=l194 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 2410 2 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2380 2 0 {name=l196 sig_type=std_logic lab=vss}
T {6 fins: about 1/3 fin per load fin, as for every bit} 940 2370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1320 2280 0 0 {name=N50 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1340 2250 2 0 {name=l197 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1300 2280 0 0 {name=l198 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1340 2310 2 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 2280 2 0 {name=l200 sig_type=std_logic lab=vdd}
T {4 fins: holds load2 high against the gates' coupling} 1380 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1320 2380 0 0 {name=N51 model=nmos_lvt l=20n nfin=13 m=1}
C {lab_pin.sym} 1340 2350 2 0 {name=l201 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1300 2380 0 0 {name=l202 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1340 2410 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2380 2 0 {name=l204 sig_type=std_logic lab=vss}
T {13 fins: about 1/3 fin per load fin, as for every bit} 1380 2370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 2280 0 0 {name=N52 model=pmos_lvt l=20n nfin=7 m=1}
C {lab_pin.sym} 1780 2250 2 0 {name=l205 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1740 2280 0 0 {name=l206 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 2310 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2280 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {7 fins: holds load3 high against the gates' coupling} 1820 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 2380 0 0 {name=N53 model=nmos_lvt l=20n nfin=26 m=1}
C {lab_pin.sym} 1780 2350 2 0 {name=l209 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1740 2380 0 0 {name=l210 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 2410 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2380 2 0 {name=l212 sig_type=std_logic lab=vss}
T {26 fins: about 1/3 fin per load fin, as for every bit} 1820 2370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 2280 0 0 {name=N54 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 2220 2250 2 0 {name=l213 sig_type=std_logic lab=load4}
C {lab_pin.sym} 2180 2280 0 0 {name=l214 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2220 2310 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2280 2 0 {name=l216 sig_type=std_logic lab=vdd}
T {14 fins: holds load4 high against the gates' coupling} 2260 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 2380 0 0 {name=N55 model=nmos_lvt l=20n nfin=53 m=1}
C {lab_pin.sym} 2220 2350 2 0 {name=l217 sig_type=std_logic lab=load4}
C {lab_pin.sym} 2180 2380 0 0 {name=l218 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2220 2410 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2380 2 0 {name=l220 sig_type=std_logic lab=vss}
T {53 fins: about 1/3 fin per load fin, as for every bit} 2260 2370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2640 2280 0 0 {name=N56 model=pmos_lvt l=20n nfin=27 m=1}
C {lab_pin.sym} 2660 2250 2 0 {name=l221 sig_type=std_logic lab=load5}
C {lab_pin.sym} 2620 2280 0 0 {name=l222 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2660 2310 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 2280 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {27 fins: holds load5 high against the gates' coupling} 2700 2270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2640 2380 0 0 {name=N57 model=nmos_lvt l=20n nfin=106 m=1}
C {lab_pin.sym} 2660 2350 2 0 {name=l225 sig_type=std_logic lab=load5}
C {lab_pin.sym} 2620 2380 0 0 {name=l226 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2660 2410 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 2380 2 0 {name=l228 sig_type=std_logic lab=vss}
T {106 fins: about 1/3 fin per load fin, as for every bit} 2700 2370 0 0 0.2 0.2 {}
