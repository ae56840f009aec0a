v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 30 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 60 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=b3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=b4}
C {ipin.sym} -300 150 0 0 {name=p6 lab=b5}
C {ipin.sym} -300 180 0 0 {name=p7 lab=b6}
C {ipin.sym} -300 210 0 0 {name=p8 lab=b7}
C {ipin.sym} -300 240 0 0 {name=p9 lab=b8}
C {opin.sym} -300 270 0 0 {name=p10 lab=out}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vhi}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vlo}
C {iopin.sym} -300 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 390 0 0 {name=p14 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bitb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: static bit inverter} -40 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=bitb0}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {2 fins: static bit inverter} 200 50 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=leg0}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=bitb0}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vhi}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=leg0}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=bitb0}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vlo}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {8 fins: matches the pmos at vlo} 680 50 0 0 0.15 0.15 {}
C {res.sym} 960 0 0 0 {name=R1 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=node0}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=leg0}
T {2R less one switch (0.95k)} 920 50 0 0 0.15 0.15 {}
C {res.sym} 1200 0 0 0 {name=R2 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=node0}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=node1}
T {R} 1160 50 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=bitb1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {2 fins: static bit inverter} -40 250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l25 lab=bitb1}
C {lab_pin.sym} 220 200 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 260 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l28 lab=vss}
T {2 fins: static bit inverter} 200 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 200 0 0 {name=N7 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l29 lab=leg1}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=bitb1}
C {lab_pin.sym} 500 230 0 0 {name=l31 lab=vhi}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 200 0 0 {name=N8 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=leg1}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=bitb1}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=vlo}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vss}
T {8 fins: matches the pmos at vlo} 680 250 0 0 0.15 0.15 {}
C {res.sym} 960 200 0 0 {name=R3 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 170 0 0 {name=l37 lab=node1}
C {lab_pin.sym} 960 230 0 0 {name=l38 lab=leg1}
T {2R less one switch (0.95k)} 920 250 0 0 0.15 0.15 {}
C {res.sym} 1200 200 0 0 {name=R4 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l39 lab=node1}
C {lab_pin.sym} 1200 230 0 0 {name=l40 lab=node2}
T {R} 1160 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=bitb2}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {2 fins: static bit inverter} -40 450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l45 lab=bitb2}
C {lab_pin.sym} 220 400 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 260 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l48 lab=vss}
T {2 fins: static bit inverter} 200 450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 400 0 0 {name=N11 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l49 lab=leg2}
C {lab_pin.sym} 460 400 0 0 {name=l50 lab=bitb2}
C {lab_pin.sym} 500 430 0 0 {name=l51 lab=vhi}
C {lab_pin.sym} 500 400 0 0 {name=l52 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 400 0 0 {name=N12 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 370 0 0 {name=l53 lab=leg2}
C {lab_pin.sym} 700 400 0 0 {name=l54 lab=bitb2}
C {lab_pin.sym} 740 430 0 0 {name=l55 lab=vlo}
C {lab_pin.sym} 740 400 0 0 {name=l56 lab=vss}
T {8 fins: matches the pmos at vlo} 680 450 0 0 0.15 0.15 {}
C {res.sym} 960 400 0 0 {name=R5 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 370 0 0 {name=l57 lab=node2}
C {lab_pin.sym} 960 430 0 0 {name=l58 lab=leg2}
T {2R less one switch (0.95k)} 920 450 0 0 0.15 0.15 {}
C {res.sym} 1200 400 0 0 {name=R6 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l59 lab=node2}
C {lab_pin.sym} 1200 430 0 0 {name=l60 lab=node3}
T {R} 1160 450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=bitb3}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vdd}
T {2 fins: static bit inverter} -40 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l65 lab=bitb3}
C {lab_pin.sym} 220 600 0 0 {name=l66 lab=b3}
C {lab_pin.sym} 260 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l68 lab=vss}
T {2 fins: static bit inverter} 200 650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 600 0 0 {name=N15 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l69 lab=leg3}
C {lab_pin.sym} 460 600 0 0 {name=l70 lab=bitb3}
C {lab_pin.sym} 500 630 0 0 {name=l71 lab=vhi}
C {lab_pin.sym} 500 600 0 0 {name=l72 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 600 0 0 {name=N16 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 570 0 0 {name=l73 lab=leg3}
C {lab_pin.sym} 700 600 0 0 {name=l74 lab=bitb3}
C {lab_pin.sym} 740 630 0 0 {name=l75 lab=vlo}
C {lab_pin.sym} 740 600 0 0 {name=l76 lab=vss}
T {8 fins: matches the pmos at vlo} 680 650 0 0 0.15 0.15 {}
C {res.sym} 960 600 0 0 {name=R7 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 570 0 0 {name=l77 lab=node3}
C {lab_pin.sym} 960 630 0 0 {name=l78 lab=leg3}
T {2R less one switch (0.95k)} 920 650 0 0 0.15 0.15 {}
C {res.sym} 1200 600 0 0 {name=R8 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l79 lab=node3}
C {lab_pin.sym} 1200 630 0 0 {name=l80 lab=node4}
T {R} 1160 650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=bitb4}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=b4}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {2 fins: static bit inverter} -40 850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l85 lab=bitb4}
C {lab_pin.sym} 220 800 0 0 {name=l86 lab=b4}
C {lab_pin.sym} 260 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l88 lab=vss}
T {2 fins: static bit inverter} 200 850 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 800 0 0 {name=N19 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l89 lab=leg4}
C {lab_pin.sym} 460 800 0 0 {name=l90 lab=bitb4}
C {lab_pin.sym} 500 830 0 0 {name=l91 lab=vhi}
C {lab_pin.sym} 500 800 0 0 {name=l92 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 800 0 0 {name=N20 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 770 0 0 {name=l93 lab=leg4}
C {lab_pin.sym} 700 800 0 0 {name=l94 lab=bitb4}
C {lab_pin.sym} 740 830 0 0 {name=l95 lab=vlo}
C {lab_pin.sym} 740 800 0 0 {name=l96 lab=vss}
T {8 fins: matches the pmos at vlo} 680 850 0 0 0.15 0.15 {}
C {res.sym} 960 800 0 0 {name=R9 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 770 0 0 {name=l97 lab=node4}
C {lab_pin.sym} 960 830 0 0 {name=l98 lab=leg4}
T {2R less one switch (0.95k)} 920 850 0 0 0.15 0.15 {}
C {res.sym} 1200 800 0 0 {name=R10 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l99 lab=node4}
C {lab_pin.sym} 1200 830 0 0 {name=l100 lab=node5}
T {R} 1160 850 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1000 0 0 {name=N21 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=bitb5}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=b5}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vdd}
T {2 fins: static bit inverter} -40 1050 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 970 0 0 {name=l105 lab=bitb5}
C {lab_pin.sym} 220 1000 0 0 {name=l106 lab=b5}
C {lab_pin.sym} 260 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 260 1000 0 0 {name=l108 lab=vss}
T {2 fins: static bit inverter} 200 1050 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 1000 0 0 {name=N23 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 970 0 0 {name=l109 lab=leg5}
C {lab_pin.sym} 460 1000 0 0 {name=l110 lab=bitb5}
C {lab_pin.sym} 500 1030 0 0 {name=l111 lab=vhi}
C {lab_pin.sym} 500 1000 0 0 {name=l112 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 1050 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 1000 0 0 {name=N24 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 970 0 0 {name=l113 lab=leg5}
C {lab_pin.sym} 700 1000 0 0 {name=l114 lab=bitb5}
C {lab_pin.sym} 740 1030 0 0 {name=l115 lab=vlo}
C {lab_pin.sym} 740 1000 0 0 {name=l116 lab=vss}
T {8 fins: matches the pmos at vlo} 680 1050 0 0 0.15 0.15 {}
C {res.sym} 960 1000 0 0 {name=R11 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 970 0 0 {name=l117 lab=node5}
C {lab_pin.sym} 960 1030 0 0 {name=l118 lab=leg5}
T {2R less one switch (0.95k)} 920 1050 0 0 0.15 0.15 {}
C {res.sym} 1200 1000 0 0 {name=R12 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l119 lab=node5}
C {lab_pin.sym} 1200 1030 0 0 {name=l120 lab=node6}
T {R} 1160 1050 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N25 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=bitb6}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=b6}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
T {2 fins: static bit inverter} -40 1250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l125 lab=bitb6}
C {lab_pin.sym} 220 1200 0 0 {name=l126 lab=b6}
C {lab_pin.sym} 260 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 260 1200 0 0 {name=l128 lab=vss}
T {2 fins: static bit inverter} 200 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 1200 0 0 {name=N27 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l129 lab=leg6}
C {lab_pin.sym} 460 1200 0 0 {name=l130 lab=bitb6}
C {lab_pin.sym} 500 1230 0 0 {name=l131 lab=vhi}
C {lab_pin.sym} 500 1200 0 0 {name=l132 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 1250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 1200 0 0 {name=N28 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 1170 0 0 {name=l133 lab=leg6}
C {lab_pin.sym} 700 1200 0 0 {name=l134 lab=bitb6}
C {lab_pin.sym} 740 1230 0 0 {name=l135 lab=vlo}
C {lab_pin.sym} 740 1200 0 0 {name=l136 lab=vss}
T {8 fins: matches the pmos at vlo} 680 1250 0 0 0.15 0.15 {}
C {res.sym} 960 1200 0 0 {name=R13 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 1170 0 0 {name=l137 lab=node6}
C {lab_pin.sym} 960 1230 0 0 {name=l138 lab=leg6}
T {2R less one switch (0.95k)} 920 1250 0 0 0.15 0.15 {}
C {res.sym} 1200 1200 0 0 {name=R14 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l139 lab=node6}
C {lab_pin.sym} 1200 1230 0 0 {name=l140 lab=node7}
T {R} 1160 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=N29 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l141 lab=bitb7}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=b7}
C {lab_pin.sym} 20 1430 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l144 lab=vdd}
T {2 fins: static bit inverter} -40 1450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 1400 0 0 {name=N30 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l145 lab=bitb7}
C {lab_pin.sym} 220 1400 0 0 {name=l146 lab=b7}
C {lab_pin.sym} 260 1430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 260 1400 0 0 {name=l148 lab=vss}
T {2 fins: static bit inverter} 200 1450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 1400 0 0 {name=N31 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l149 lab=leg7}
C {lab_pin.sym} 460 1400 0 0 {name=l150 lab=bitb7}
C {lab_pin.sym} 500 1430 0 0 {name=l151 lab=vhi}
C {lab_pin.sym} 500 1400 0 0 {name=l152 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 1450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 1400 0 0 {name=N32 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 1370 0 0 {name=l153 lab=leg7}
C {lab_pin.sym} 700 1400 0 0 {name=l154 lab=bitb7}
C {lab_pin.sym} 740 1430 0 0 {name=l155 lab=vlo}
C {lab_pin.sym} 740 1400 0 0 {name=l156 lab=vss}
T {8 fins: matches the pmos at vlo} 680 1450 0 0 0.15 0.15 {}
C {res.sym} 960 1400 0 0 {name=R15 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l157 lab=node7}
C {lab_pin.sym} 960 1430 0 0 {name=l158 lab=leg7}
T {2R less one switch (0.95k)} 920 1450 0 0 0.15 0.15 {}
C {res.sym} 1200 1400 0 0 {name=R16 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l159 lab=node7}
C {lab_pin.sym} 1200 1430 0 0 {name=l160 lab=out}
T {R} 1160 1450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N33 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=bitb8}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=b8}
C {lab_pin.sym} 20 1630 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=vdd}
T {2 fins: static bit inverter} -40 1650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 1600 0 0 {name=N34 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l165 lab=bitb8}
C {lab_pin.sym} 220 1600 0 0 {name=l166 lab=b8}
C {lab_pin.sym} 260 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 260 1600 0 0 {name=l168 lab=vss}
T {2 fins: static bit inverter} 200 1650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 1600 0 0 {name=N35 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 1570 0 0 {name=l169 lab=leg8}
C {lab_pin.sym} 460 1600 0 0 {name=l170 lab=bitb8}
C {lab_pin.sym} 500 1630 0 0 {name=l171 lab=vhi}
C {lab_pin.sym} 500 1600 0 0 {name=l172 lab=vdd}
T {8 fins: 0.65k to 1.3k over corners, within 0.08 % of the leg} 440 1650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 1600 0 0 {name=N36 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 1570 0 0 {name=l173 lab=leg8}
C {lab_pin.sym} 700 1600 0 0 {name=l174 lab=bitb8}
C {lab_pin.sym} 740 1630 0 0 {name=l175 lab=vlo}
C {lab_pin.sym} 740 1600 0 0 {name=l176 lab=vss}
T {8 fins: matches the pmos at vlo} 680 1650 0 0 0.15 0.15 {}
C {res.sym} 960 1600 0 0 {name=R17 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 960 1570 0 0 {name=l177 lab=out}
C {lab_pin.sym} 960 1630 0 0 {name=l178 lab=leg8}
T {2R less one switch (0.95k)} 920 1650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1600 0 0 {name=N37 model=pmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l179 lab=legend}
C {lab_pin.sym} 1180 1600 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1220 1630 0 0 {name=l181 lab=vhi}
C {lab_pin.sym} 1220 1600 0 0 {name=l182 lab=vdd}
T {8 fins: dummy, always off} 1160 1650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1800 0 0 {name=N38 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=l183 lab=legend}
C {lab_pin.sym} -20 1800 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l185 lab=vlo}
C {lab_pin.sym} 20 1800 0 0 {name=l186 lab=vss}
T {8 fins: termination switch, always on} -40 1850 0 0 0.15 0.15 {}
C {res.sym} 240 1800 0 0 {name=R18 value="\{399.05k*rscale\}" m=1}
C {lab_pin.sym} 240 1770 0 0 {name=l187 lab=node0}
C {lab_pin.sym} 240 1830 0 0 {name=l188 lab=legend}
T {2R less one switch (0.95k)} 200 1850 0 0 0.15 0.15 {}
