v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {10 fins: 6 ps aperture, 36 ps clock to q at ss for 10 mV} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 360 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 780 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 -30 2 0 {name=l13 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 30 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 1200 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=N5 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 190 2 0 {name=l17 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 250 2 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 220 2 0 {name=l20 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} -60 265 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 190 2 0 {name=l21 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 250 2 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 220 2 0 {name=l24 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 360 265 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 190 2 0 {name=l25 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 250 2 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 220 2 0 {name=l28 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 780 265 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 190 2 0 {name=l29 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 250 2 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 220 2 0 {name=l32 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 1200 265 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 440 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 410 2 0 {name=l33 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 470 2 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 440 2 0 {name=l36 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} -60 485 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 440 0 0 {name=N10 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 410 2 0 {name=l37 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 470 2 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 440 2 0 {name=l40 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 360 485 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 440 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 410 2 0 {name=l41 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 820 440 0 0 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 470 2 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 440 2 0 {name=l44 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 780 485 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 410 2 0 {name=l45 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 470 2 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 440 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 1200 485 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 660 0 0 {name=N13 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 630 2 0 {name=l49 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 690 2 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 660 2 0 {name=l52 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} -60 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 660 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 630 2 0 {name=l53 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 690 2 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 660 2 0 {name=l56 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 360 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 660 0 0 {name=N15 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 630 2 0 {name=l57 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 690 2 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 660 2 0 {name=l60 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 780 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 660 0 0 {name=N16 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 630 2 0 {name=l61 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 690 2 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 660 2 0 {name=l64 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} 1200 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 880 0 0 {name=N17 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 850 2 0 {name=l65 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 910 2 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 880 2 0 {name=l68 sig_type=std_logic lab=vss}
T {1 of 8 a side: offsets average, 6 mV rms for the slicer} -60 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 880 0 0 {name=N18 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 850 2 0 {name=l69 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 400 880 0 0 {name=l70 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 440 910 2 0 {name=l71 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 440 880 2 0 {name=l72 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 360 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 880 0 0 {name=N19 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 850 2 0 {name=l73 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 820 880 0 0 {name=l74 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 860 910 2 0 {name=l75 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 860 880 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 780 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 880 0 0 {name=N20 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 850 2 0 {name=l77 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 1240 880 0 0 {name=l78 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1280 910 2 0 {name=l79 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 1280 880 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 1200 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N21 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1070 2 0 {name=l81 sig_type=std_logic lab=out_in}
C {lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 20 1130 2 0 {name=l83 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 20 1100 2 0 {name=l84 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} -60 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 1100 0 0 {name=N22 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 1070 2 0 {name=l85 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 400 1100 0 0 {name=l86 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 440 1130 2 0 {name=l87 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 440 1100 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 360 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 1100 0 0 {name=N23 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 1070 2 0 {name=l89 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 820 1100 0 0 {name=l90 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 860 1130 2 0 {name=l91 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 860 1100 2 0 {name=l92 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 780 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 1100 0 0 {name=N24 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 1070 2 0 {name=l93 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1240 1100 0 0 {name=l94 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 1280 1130 2 0 {name=l95 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1280 1100 2 0 {name=l96 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} 1200 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N25 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1290 2 0 {name=l97 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} -20 1320 0 0 {name=l98 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 20 1350 2 0 {name=l99 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 20 1320 2 0 {name=l100 sig_type=std_logic lab=vss}
T {1 of 4 a side: latch offsets average} -60 1365 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1320 0 0 {name=N26 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 1290 2 0 {name=l101 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 400 1320 0 0 {name=l102 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 440 1350 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {1 of 2 a side: latch offsets average} 360 1365 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 840 1320 0 0 {name=N27 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 1290 2 0 {name=l105 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 820 1320 0 0 {name=l106 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 860 1350 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1320 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {1 of 2 a side: latch offsets average} 780 1365 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 1320 0 0 {name=N28 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 1290 2 0 {name=l109 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1240 1320 0 0 {name=l110 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 1280 1350 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1320 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {1 of 2 a side: latch offsets average} 1200 1365 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1540 0 0 {name=N29 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1510 2 0 {name=l113 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} -20 1540 0 0 {name=l114 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 20 1570 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1540 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {1 of 2 a side: latch offsets average} -60 1585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1540 0 0 {name=N30 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 440 1510 2 0 {name=l117 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 400 1540 0 0 {name=l118 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1570 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1540 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {2 fins: outputs reset within half a period at ss} 360 1585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 840 1540 0 0 {name=N31 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 860 1510 2 0 {name=l121 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 820 1540 0 0 {name=l122 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 1570 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1540 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {2 fins: outputs reset within half a period at ss} 780 1585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 1540 0 0 {name=N32 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1280 1510 2 0 {name=l125 sig_type=std_logic lab=drain_in}
C {lab_pin.sym} 1240 1540 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 1570 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1540 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {2 fins: integrating nodes reset with the outputs} 1200 1585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1760 0 0 {name=N33 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1730 2 0 {name=l129 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} -20 1760 0 0 {name=l130 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1790 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {2 fins: integrating nodes reset with the outputs} -60 1805 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1760 0 0 {name=N34 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 440 1730 2 0 {name=l133 sig_type=std_logic lab=decide_in}
C {lab_pin.sym} 400 1760 0 0 {name=l134 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 440 1790 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1760 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {2 fins: buffer gives the latch one load in either state} 360 1805 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 1760 0 0 {name=N35 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 860 1730 2 0 {name=l137 sig_type=std_logic lab=decide_in}
C {lab_pin.sym} 820 1760 0 0 {name=l138 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 860 1790 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1760 2 0 {name=l140 sig_type=std_logic lab=vss}
T {2 fins: buffer gives the latch one load in either state} 780 1805 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 1760 0 0 {name=N36 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1280 1730 2 0 {name=l141 sig_type=std_logic lab=decide_ref}
C {lab_pin.sym} 1240 1760 0 0 {name=l142 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1280 1790 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1760 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {2 fins: buffer gives the latch one load in either state} 1200 1805 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1980 0 0 {name=N37 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1950 2 0 {name=l145 sig_type=std_logic lab=decide_ref}
C {lab_pin.sym} -20 1980 0 0 {name=l146 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 20 2010 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 2 0 {name=l148 sig_type=std_logic lab=vss}
T {2 fins: buffer gives the latch one load in either state} -60 2025 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1980 0 0 {name=N38 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 440 1950 2 0 {name=l149 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1980 0 0 {name=l150 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 440 2010 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1980 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {3 fins: sets q against the keeper} 360 2025 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 1980 0 0 {name=N39 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 860 1950 2 0 {name=l153 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 1980 0 0 {name=l154 sig_type=std_logic lab=decide_ref}
C {lab_pin.sym} 860 2010 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1980 2 0 {name=l156 sig_type=std_logic lab=vss}
T {3 fins: sets q against the keeper} 780 2025 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 1980 0 0 {name=N40 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1280 1950 2 0 {name=l157 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 1980 0 0 {name=l158 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1280 2010 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1980 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {3 fins: sets q against the keeper} 1200 2025 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2200 0 0 {name=N41 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 2170 2 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 2200 0 0 {name=l162 sig_type=std_logic lab=decide_in}
C {lab_pin.sym} 20 2230 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 2 0 {name=l164 sig_type=std_logic lab=vss}
T {3 fins: sets q against the keeper} -60 2245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 2200 0 0 {name=N42 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 2170 2 0 {name=l165 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 2200 0 0 {name=l166 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 2230 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2200 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weak against the set devices} 360 2245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 2200 0 0 {name=N43 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 2170 2 0 {name=l169 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 2200 0 0 {name=l170 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 2230 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2200 2 0 {name=l172 sig_type=std_logic lab=vss}
T {1 fin: keeper, weak against the set devices} 780 2245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 2200 0 0 {name=N44 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 2170 2 0 {name=l173 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 2200 0 0 {name=l174 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 2230 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2200 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weak against the set devices} 1200 2245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2420 0 0 {name=N45 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 2390 2 0 {name=l177 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 2420 0 0 {name=l178 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2450 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2420 2 0 {name=l180 sig_type=std_logic lab=vss}
T {1 fin: keeper, weak against the set devices} -60 2465 0 0 0.2 0.2 {}
