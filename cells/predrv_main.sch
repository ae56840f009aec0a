v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=dcc0}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=dcc1}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=dcc2}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=dcc3}
C {opin.sym} -400 -150 0 0 {name=p6 lab=dp}
C {opin.sym} -400 -120 0 0 {name=p7 lab=dn}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {A NAND of in and its delayed copy passes a rising edge only after the delay, so the code delays rising data by dcc units.} -400 -900 0 0 0.2 0.2 {}
T {The second NAND does the same on the inverted data, so falling data is delayed by 15 - dcc units.} -400 -870 0 0 0.2 0.2 {}
T {Both dp and dn are moved, because the pad rises as the pull-down releases as much as when the pull-up turns on.} -400 -840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -700 0 0 {name=N1 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ra}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {14 fins: sets the trim step} 60 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -600 0 0 {name=N2 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=ra}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {10 fins: sets the trim step with the unit capacitor} 60 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 -700 0 0 {name=N3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -730 0 1 {name=l9 lab=ra}
C {lab_pin.sym} 780 -700 0 0 {name=l10 lab=dcc0}
C {lab_pin.sym} 820 -670 0 1 {name=l11 lab=cr0}
C {lab_pin.sym} 820 -700 0 1 {name=l12 lab=vss}
T {1 fin: gate scaled with its capacitor} 860 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -700 0 0 {name=N4 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1220 -730 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 1180 -700 0 0 {name=l14 lab=dccb0}
C {lab_pin.sym} 1220 -670 0 1 {name=l15 lab=cr0}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 lab=vdd}
T {1 fin: gate scaled with its capacitor} 1260 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 -700 0 0 {name=N5 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1620 -730 0 1 {name=l17 lab=cr0}
C {lab_pin.sym} 1580 -700 0 0 {name=l18 lab=dccb0}
C {lab_pin.sym} 1620 -670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 -700 0 1 {name=l20 lab=vss}
T {grounds an idle capacitor, DC only} 1660 -710 0 0 0.2 0.2 {}
C {capa.sym} 840 -600 0 0 {name=Cr0 value="\{0.25f*cscale\}" m=1}
C {lab_pin.sym} 840 -630 0 1 {name=l21 lab=cr0}
C {lab_pin.sym} 840 -570 0 1 {name=l22 lab=vss}
T {1 unit of rising-edge trim, less 0.2 fF for the wire and reset on its node} 900 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 -700 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2220 -730 0 1 {name=l23 lab=ra}
C {lab_pin.sym} 2180 -700 0 0 {name=l24 lab=dcc1}
C {lab_pin.sym} 2220 -670 0 1 {name=l25 lab=cr1}
C {lab_pin.sym} 2220 -700 0 1 {name=l26 lab=vss}
T {2 fins: gate scaled with its capacitor} 2260 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 -700 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2620 -730 0 1 {name=l27 lab=ra}
C {lab_pin.sym} 2580 -700 0 0 {name=l28 lab=dccb1}
C {lab_pin.sym} 2620 -670 0 1 {name=l29 lab=cr1}
C {lab_pin.sym} 2620 -700 0 1 {name=l30 lab=vdd}
T {2 fins: gate scaled with its capacitor} 2660 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 -700 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3020 -730 0 1 {name=l31 lab=cr1}
C {lab_pin.sym} 2980 -700 0 0 {name=l32 lab=dccb1}
C {lab_pin.sym} 3020 -670 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 3020 -700 0 1 {name=l34 lab=vss}
T {grounds an idle capacitor, DC only} 3060 -710 0 0 0.2 0.2 {}
C {capa.sym} 2240 -600 0 0 {name=Cr1 value="\{0.7f*cscale\}" m=1}
C {lab_pin.sym} 2240 -630 0 1 {name=l35 lab=cr1}
C {lab_pin.sym} 2240 -570 0 1 {name=l36 lab=vss}
T {2 units of rising-edge trim, less 0.2 fF for the wire and reset on its node} 2300 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 -700 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3620 -730 0 1 {name=l37 lab=ra}
C {lab_pin.sym} 3580 -700 0 0 {name=l38 lab=dcc2}
C {lab_pin.sym} 3620 -670 0 1 {name=l39 lab=cr2}
C {lab_pin.sym} 3620 -700 0 1 {name=l40 lab=vss}
T {4 fins: gate scaled with its capacitor} 3660 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4000 -700 0 0 {name=N10 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 4020 -730 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 3980 -700 0 0 {name=l42 lab=dccb2}
C {lab_pin.sym} 4020 -670 0 1 {name=l43 lab=cr2}
C {lab_pin.sym} 4020 -700 0 1 {name=l44 lab=vdd}
T {4 fins: gate scaled with its capacitor} 4060 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 -700 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 -730 0 1 {name=l45 lab=cr2}
C {lab_pin.sym} 4380 -700 0 0 {name=l46 lab=dccb2}
C {lab_pin.sym} 4420 -670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 4420 -700 0 1 {name=l48 lab=vss}
T {grounds an idle capacitor, DC only} 4460 -710 0 0 0.2 0.2 {}
C {capa.sym} 3640 -600 0 0 {name=Cr2 value="\{1.6f*cscale\}" m=1}
C {lab_pin.sym} 3640 -630 0 1 {name=l49 lab=cr2}
C {lab_pin.sym} 3640 -570 0 1 {name=l50 lab=vss}
T {4 units of rising-edge trim, less 0.2 fF for the wire and reset on its node} 3700 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5000 -700 0 0 {name=N12 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 5020 -730 0 1 {name=l51 lab=ra}
C {lab_pin.sym} 4980 -700 0 0 {name=l52 lab=dcc3}
C {lab_pin.sym} 5020 -670 0 1 {name=l53 lab=cr3}
C {lab_pin.sym} 5020 -700 0 1 {name=l54 lab=vss}
T {8 fins: gate scaled with its capacitor} 5060 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5400 -700 0 0 {name=N13 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 5420 -730 0 1 {name=l55 lab=ra}
C {lab_pin.sym} 5380 -700 0 0 {name=l56 lab=dccb3}
C {lab_pin.sym} 5420 -670 0 1 {name=l57 lab=cr3}
C {lab_pin.sym} 5420 -700 0 1 {name=l58 lab=vdd}
T {8 fins: gate scaled with its capacitor} 5460 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5800 -700 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 5820 -730 0 1 {name=l59 lab=cr3}
C {lab_pin.sym} 5780 -700 0 0 {name=l60 lab=dccb3}
C {lab_pin.sym} 5820 -670 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 5820 -700 0 1 {name=l62 lab=vss}
T {grounds an idle capacitor, DC only} 5860 -710 0 0 0.2 0.2 {}
C {capa.sym} 5040 -600 0 0 {name=Cr3 value="\{3.4f*cscale\}" m=1}
C {lab_pin.sym} 5040 -630 0 1 {name=l63 lab=cr3}
C {lab_pin.sym} 5040 -570 0 1 {name=l64 lab=vss}
T {8 units of rising-edge trim, less 0.2 fF for the wire and reset on its node} 5100 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 6800 -700 0 0 {name=N15 model=pmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 6820 -730 0 1 {name=l65 lab=rd}
C {lab_pin.sym} 6780 -700 0 0 {name=l66 lab=ra}
C {lab_pin.sym} 6820 -670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 6820 -700 0 1 {name=l68 lab=vdd}
T {10 fins: restores the delayed edge} 6860 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6800 -600 0 0 {name=N16 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 6820 -630 0 1 {name=l69 lab=rd}
C {lab_pin.sym} 6780 -600 0 0 {name=l70 lab=ra}
C {lab_pin.sym} 6820 -570 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 6820 -600 0 1 {name=l72 lab=vss}
T {8 fins: restores the delayed edge} 6860 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 7600 -700 0 0 {name=N17 model=pmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 7620 -730 0 1 {name=l73 lab=rise_b}
C {lab_pin.sym} 7580 -700 0 0 {name=l74 lab=rd}
C {lab_pin.sym} 7620 -670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 7620 -700 0 1 {name=l76 lab=vdd}
T {10 fins: passes the earlier falling edge} 7660 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 8200 -700 0 0 {name=N18 model=pmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 8220 -730 0 1 {name=l77 lab=rise_b}
C {lab_pin.sym} 8180 -700 0 0 {name=l78 lab=in}
C {lab_pin.sym} 8220 -670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 8220 -700 0 1 {name=l80 lab=vdd}
T {10 fins: passes the earlier falling edge} 8260 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 7600 -600 0 0 {name=N19 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 7620 -630 0 1 {name=l81 lab=rise_b}
C {lab_pin.sym} 7580 -600 0 0 {name=l82 lab=rd}
C {lab_pin.sym} 7620 -570 0 1 {name=l83 lab=rise_mid}
C {lab_pin.sym} 7620 -600 0 1 {name=l84 lab=vss}
T {10 fins: passes the later rising edge} 7660 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 8200 -600 0 0 {name=N20 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 8220 -630 0 1 {name=l85 lab=rise_mid}
C {lab_pin.sym} 8180 -600 0 0 {name=l86 lab=in}
C {lab_pin.sym} 8220 -570 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 8220 -600 0 1 {name=l88 lab=vss}
T {10 fins: passes the later rising edge} 8260 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -300 0 0 {name=N21 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 20 -330 0 1 {name=l89 lab=fa}
C {lab_pin.sym} -20 -300 0 0 {name=l90 lab=rise_b}
C {lab_pin.sym} 20 -270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l92 lab=vdd}
T {14 fins: sets the trim step} 60 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -200 0 0 {name=N22 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 20 -230 0 1 {name=l93 lab=fa}
C {lab_pin.sym} -20 -200 0 0 {name=l94 lab=rise_b}
C {lab_pin.sym} 20 -170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l96 lab=vss}
T {10 fins: sets the trim step with the unit capacitor} 60 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 -300 0 0 {name=N23 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -330 0 1 {name=l97 lab=fa}
C {lab_pin.sym} 780 -300 0 0 {name=l98 lab=dccb0}
C {lab_pin.sym} 820 -270 0 1 {name=l99 lab=cf0}
C {lab_pin.sym} 820 -300 0 1 {name=l100 lab=vss}
T {1 fin: gate scaled with its capacitor} 860 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -300 0 0 {name=N24 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l101 lab=fa}
C {lab_pin.sym} 1180 -300 0 0 {name=l102 lab=dcc0}
C {lab_pin.sym} 1220 -270 0 1 {name=l103 lab=cf0}
C {lab_pin.sym} 1220 -300 0 1 {name=l104 lab=vdd}
T {1 fin: gate scaled with its capacitor} 1260 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 -300 0 0 {name=N25 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1620 -330 0 1 {name=l105 lab=cf0}
C {lab_pin.sym} 1580 -300 0 0 {name=l106 lab=dcc0}
C {lab_pin.sym} 1620 -270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l108 lab=vss}
T {grounds an idle capacitor, DC only} 1660 -310 0 0 0.2 0.2 {}
C {capa.sym} 840 -200 0 0 {name=Cf0 value="\{0.25f*cscale\}" m=1}
C {lab_pin.sym} 840 -230 0 1 {name=l109 lab=cf0}
C {lab_pin.sym} 840 -170 0 1 {name=l110 lab=vss}
T {1 unit of falling-edge trim, less 0.2 fF for the wire and reset on its node} 900 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 -300 0 0 {name=N26 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2220 -330 0 1 {name=l111 lab=fa}
C {lab_pin.sym} 2180 -300 0 0 {name=l112 lab=dccb1}
C {lab_pin.sym} 2220 -270 0 1 {name=l113 lab=cf1}
C {lab_pin.sym} 2220 -300 0 1 {name=l114 lab=vss}
T {2 fins: gate scaled with its capacitor} 2260 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 -300 0 0 {name=N27 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2620 -330 0 1 {name=l115 lab=fa}
C {lab_pin.sym} 2580 -300 0 0 {name=l116 lab=dcc1}
C {lab_pin.sym} 2620 -270 0 1 {name=l117 lab=cf1}
C {lab_pin.sym} 2620 -300 0 1 {name=l118 lab=vdd}
T {2 fins: gate scaled with its capacitor} 2660 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 -300 0 0 {name=N28 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3020 -330 0 1 {name=l119 lab=cf1}
C {lab_pin.sym} 2980 -300 0 0 {name=l120 lab=dcc1}
C {lab_pin.sym} 3020 -270 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3020 -300 0 1 {name=l122 lab=vss}
T {grounds an idle capacitor, DC only} 3060 -310 0 0 0.2 0.2 {}
C {capa.sym} 2240 -200 0 0 {name=Cf1 value="\{0.7f*cscale\}" m=1}
C {lab_pin.sym} 2240 -230 0 1 {name=l123 lab=cf1}
C {lab_pin.sym} 2240 -170 0 1 {name=l124 lab=vss}
T {2 units of falling-edge trim, less 0.2 fF for the wire and reset on its node} 2300 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 -300 0 0 {name=N29 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3620 -330 0 1 {name=l125 lab=fa}
C {lab_pin.sym} 3580 -300 0 0 {name=l126 lab=dccb2}
C {lab_pin.sym} 3620 -270 0 1 {name=l127 lab=cf2}
C {lab_pin.sym} 3620 -300 0 1 {name=l128 lab=vss}
T {4 fins: gate scaled with its capacitor} 3660 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4000 -300 0 0 {name=N30 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 4020 -330 0 1 {name=l129 lab=fa}
C {lab_pin.sym} 3980 -300 0 0 {name=l130 lab=dcc2}
C {lab_pin.sym} 4020 -270 0 1 {name=l131 lab=cf2}
C {lab_pin.sym} 4020 -300 0 1 {name=l132 lab=vdd}
T {4 fins: gate scaled with its capacitor} 4060 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 -300 0 0 {name=N31 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 -330 0 1 {name=l133 lab=cf2}
C {lab_pin.sym} 4380 -300 0 0 {name=l134 lab=dcc2}
C {lab_pin.sym} 4420 -270 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4420 -300 0 1 {name=l136 lab=vss}
T {grounds an idle capacitor, DC only} 4460 -310 0 0 0.2 0.2 {}
C {capa.sym} 3640 -200 0 0 {name=Cf2 value="\{1.6f*cscale\}" m=1}
C {lab_pin.sym} 3640 -230 0 1 {name=l137 lab=cf2}
C {lab_pin.sym} 3640 -170 0 1 {name=l138 lab=vss}
T {4 units of falling-edge trim, less 0.2 fF for the wire and reset on its node} 3700 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5000 -300 0 0 {name=N32 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 5020 -330 0 1 {name=l139 lab=fa}
C {lab_pin.sym} 4980 -300 0 0 {name=l140 lab=dccb3}
C {lab_pin.sym} 5020 -270 0 1 {name=l141 lab=cf3}
C {lab_pin.sym} 5020 -300 0 1 {name=l142 lab=vss}
T {8 fins: gate scaled with its capacitor} 5060 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5400 -300 0 0 {name=N33 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 5420 -330 0 1 {name=l143 lab=fa}
C {lab_pin.sym} 5380 -300 0 0 {name=l144 lab=dcc3}
C {lab_pin.sym} 5420 -270 0 1 {name=l145 lab=cf3}
C {lab_pin.sym} 5420 -300 0 1 {name=l146 lab=vdd}
T {8 fins: gate scaled with its capacitor} 5460 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5800 -300 0 0 {name=N34 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 5820 -330 0 1 {name=l147 lab=cf3}
C {lab_pin.sym} 5780 -300 0 0 {name=l148 lab=dcc3}
C {lab_pin.sym} 5820 -270 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 5820 -300 0 1 {name=l150 lab=vss}
T {grounds an idle capacitor, DC only} 5860 -310 0 0 0.2 0.2 {}
C {capa.sym} 5040 -200 0 0 {name=Cf3 value="\{3.4f*cscale\}" m=1}
C {lab_pin.sym} 5040 -230 0 1 {name=l151 lab=cf3}
C {lab_pin.sym} 5040 -170 0 1 {name=l152 lab=vss}
T {8 units of falling-edge trim, less 0.2 fF for the wire and reset on its node} 5100 -210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 6800 -300 0 0 {name=N35 model=pmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 6820 -330 0 1 {name=l153 lab=fd}
C {lab_pin.sym} 6780 -300 0 0 {name=l154 lab=fa}
C {lab_pin.sym} 6820 -270 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 6820 -300 0 1 {name=l156 lab=vdd}
T {10 fins: restores the delayed edge} 6860 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6800 -200 0 0 {name=N36 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 6820 -230 0 1 {name=l157 lab=fd}
C {lab_pin.sym} 6780 -200 0 0 {name=l158 lab=fa}
C {lab_pin.sym} 6820 -170 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 6820 -200 0 1 {name=l160 lab=vss}
T {8 fins: restores the delayed edge} 6860 -210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 7600 -300 0 0 {name=N37 model=pmos_lvt l=20n nfin=18 m=1}
C {lab_pin.sym} 7620 -330 0 1 {name=l161 lab=trimmed}
C {lab_pin.sym} 7580 -300 0 0 {name=l162 lab=fd}
C {lab_pin.sym} 7620 -270 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 7620 -300 0 1 {name=l164 lab=vdd}
T {18 fins: passes the earlier rising edge, drives both buffers} 7660 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 8200 -300 0 0 {name=N38 model=pmos_lvt l=20n nfin=18 m=1}
C {lab_pin.sym} 8220 -330 0 1 {name=l165 lab=trimmed}
C {lab_pin.sym} 8180 -300 0 0 {name=l166 lab=rise_b}
C {lab_pin.sym} 8220 -270 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 8220 -300 0 1 {name=l168 lab=vdd}
T {18 fins: passes the earlier rising edge, drives both buffers} 8260 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 7600 -200 0 0 {name=N39 model=nmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 7620 -230 0 1 {name=l169 lab=trimmed}
C {lab_pin.sym} 7580 -200 0 0 {name=l170 lab=fd}
C {lab_pin.sym} 7620 -170 0 1 {name=l171 lab=fall_mid}
C {lab_pin.sym} 7620 -200 0 1 {name=l172 lab=vss}
T {24 fins: passes the later falling edge} 7660 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 8200 -200 0 0 {name=N40 model=nmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 8220 -230 0 1 {name=l173 lab=fall_mid}
C {lab_pin.sym} 8180 -200 0 0 {name=l174 lab=rise_b}
C {lab_pin.sym} 8220 -170 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 8220 -200 0 1 {name=l176 lab=vss}
T {24 fins: passes the later falling edge} 8260 -210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 100 0 0 {name=N41 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 70 0 1 {name=l177 lab=dccb0}
C {lab_pin.sym} -20 100 0 0 {name=l178 lab=dcc0}
C {lab_pin.sym} 20 130 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l180 lab=vdd}
T {static code line} 60 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l181 lab=dccb0}
C {lab_pin.sym} -20 200 0 0 {name=l182 lab=dcc0}
C {lab_pin.sym} 20 230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l184 lab=vss}
T {static code line} 60 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N43 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 70 0 1 {name=l185 lab=dccb1}
C {lab_pin.sym} 780 100 0 0 {name=l186 lab=dcc1}
C {lab_pin.sym} 820 130 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l188 lab=vdd}
T {static code line} 860 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N44 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 170 0 1 {name=l189 lab=dccb1}
C {lab_pin.sym} 780 200 0 0 {name=l190 lab=dcc1}
C {lab_pin.sym} 820 230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l192 lab=vss}
T {static code line} 860 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 100 0 0 {name=N45 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1620 70 0 1 {name=l193 lab=dccb2}
C {lab_pin.sym} 1580 100 0 0 {name=l194 lab=dcc2}
C {lab_pin.sym} 1620 130 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1620 100 0 1 {name=l196 lab=vdd}
T {static code line} 1660 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 200 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1620 170 0 1 {name=l197 lab=dccb2}
C {lab_pin.sym} 1580 200 0 0 {name=l198 lab=dcc2}
C {lab_pin.sym} 1620 230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l200 lab=vss}
T {static code line} 1660 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 100 0 0 {name=N47 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 70 0 1 {name=l201 lab=dccb3}
C {lab_pin.sym} 2380 100 0 0 {name=l202 lab=dcc3}
C {lab_pin.sym} 2420 130 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2420 100 0 1 {name=l204 lab=vdd}
T {static code line} 2460 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 200 0 0 {name=N48 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 170 0 1 {name=l205 lab=dccb3}
C {lab_pin.sym} 2380 200 0 0 {name=l206 lab=dcc3}
C {lab_pin.sym} 2420 230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l208 lab=vss}
T {static code line} 2460 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N49 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 20 370 0 1 {name=l209 lab=yp}
C {lab_pin.sym} -20 400 0 0 {name=l210 lab=trimmed}
C {lab_pin.sym} 20 430 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l212 lab=vdd}
T {24 fins: fan-out 3} 60 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N50 model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 20 470 0 1 {name=l213 lab=yp}
C {lab_pin.sym} -20 500 0 0 {name=l214 lab=trimmed}
C {lab_pin.sym} 20 530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l216 lab=vss}
T {20 fins: fan-out 3} 60 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 400 0 0 {name=N51 model=pmos_lvt l=20n nfin=64 m=1}
C {lab_pin.sym} 820 370 0 1 {name=l217 lab=dp}
C {lab_pin.sym} 780 400 0 0 {name=l218 lab=yp}
C {lab_pin.sym} 820 430 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l220 lab=vdd}
T {64 fins: 63 leg inputs, 25 to 40 fF} 860 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 500 0 0 {name=N52 model=nmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 820 470 0 1 {name=l221 lab=dp}
C {lab_pin.sym} 780 500 0 0 {name=l222 lab=yp}
C {lab_pin.sym} 820 530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l224 lab=vss}
T {48 fins: 63 leg inputs, 25 to 40 fF} 860 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N53 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 20 670 0 1 {name=l225 lab=yn}
C {lab_pin.sym} -20 700 0 0 {name=l226 lab=trimmed}
C {lab_pin.sym} 20 730 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l228 lab=vdd}
T {24 fins: fan-out 3} 60 690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=N54 model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l229 lab=yn}
C {lab_pin.sym} -20 800 0 0 {name=l230 lab=trimmed}
C {lab_pin.sym} 20 830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l232 lab=vss}
T {20 fins: fan-out 3} 60 790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 700 0 0 {name=N55 model=pmos_lvt l=20n nfin=64 m=1}
C {lab_pin.sym} 820 670 0 1 {name=l233 lab=dn}
C {lab_pin.sym} 780 700 0 0 {name=l234 lab=yn}
C {lab_pin.sym} 820 730 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 820 700 0 1 {name=l236 lab=vdd}
T {64 fins: 63 leg inputs, 25 to 40 fF} 860 690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 800 0 0 {name=N56 model=nmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 820 770 0 1 {name=l237 lab=dn}
C {lab_pin.sym} 780 800 0 0 {name=l238 lab=yn}
C {lab_pin.sym} 820 830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l240 lab=vss}
T {48 fins: 63 leg inputs, 25 to 40 fF} 860 790 0 0 0.2 0.2 {}
