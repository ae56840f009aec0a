v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -270 0 0 {name=p2 lab=dp}
C {opin.sym} -400 -240 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Five inverting stages with the main predriver's trim load at mid code on ra and rd, so both paths keep equal delay over corners.} -400 -900 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -700 0 0 {name=N1 model=pmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ra}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {14 fins: as in the main predriver} 60 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -600 0 0 {name=N2 model=nmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=ra}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {10 fins: as in the main predriver} 60 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 -700 0 0 {name=N3 model=nmos_lvt l=20n nfin=15 m=1}
C {lab_pin.sym} 820 -730 0 1 {name=l9 lab=ra}
C {lab_pin.sym} 780 -700 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -670 0 1 {name=l11 lab=cr}
C {lab_pin.sym} 820 -700 0 1 {name=l12 lab=vss}
T {15 fins: the four trim gates of the main predriver} 860 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -700 0 0 {name=N4 model=pmos_lvt l=20n nfin=15 m=1}
C {lab_pin.sym} 1220 -730 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 1180 -700 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -670 0 1 {name=l15 lab=cr}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 lab=vdd}
T {15 fins: the four trim gates of the main predriver} 1260 -710 0 0 0.2 0.2 {}
C {capa.sym} 840 -600 0 0 {name=Cr value="\{2.575f*cscale\}" m=1}
C {lab_pin.sym} 840 -630 0 1 {name=l17 lab=cr}
C {lab_pin.sym} 840 -570 0 1 {name=l18 lab=vss}
T {7.5 units, the trim load at mid code} 900 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 -700 0 0 {name=N5 model=pmos_lvt l=20n nfin=10 m=1}
C {lab_pin.sym} 2020 -730 0 1 {name=l19 lab=rd}
C {lab_pin.sym} 1980 -700 0 0 {name=l20 lab=ra}
C {lab_pin.sym} 2020 -670 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 -700 0 1 {name=l22 lab=vdd}
T {10 fins: as in the main predriver} 2060 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 -600 0 0 {name=N6 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2020 -630 0 1 {name=l23 lab=rd}
C {lab_pin.sym} 1980 -600 0 0 {name=l24 lab=ra}
C {lab_pin.sym} 2020 -570 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2020 -600 0 1 {name=l26 lab=vss}
T {8 fins: as in the main predriver} 2060 -610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 -700 0 0 {name=N7 model=nmos_lvt l=20n nfin=15 m=1}
C {lab_pin.sym} 2820 -730 0 1 {name=l27 lab=rd}
C {lab_pin.sym} 2780 -700 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 2820 -670 0 1 {name=l29 lab=cf}
C {lab_pin.sym} 2820 -700 0 1 {name=l30 lab=vss}
T {15 fins: the four trim gates of the main predriver} 2860 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 -700 0 0 {name=N8 model=pmos_lvt l=20n nfin=15 m=1}
C {lab_pin.sym} 3220 -730 0 1 {name=l31 lab=rd}
C {lab_pin.sym} 3180 -700 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 3220 -670 0 1 {name=l33 lab=cf}
C {lab_pin.sym} 3220 -700 0 1 {name=l34 lab=vdd}
T {15 fins: the four trim gates of the main predriver} 3260 -710 0 0 0.2 0.2 {}
C {capa.sym} 2840 -600 0 0 {name=Cf value="\{2.575f*cscale\}" m=1}
C {lab_pin.sym} 2840 -630 0 1 {name=l35 lab=cf}
C {lab_pin.sym} 2840 -570 0 1 {name=l36 lab=vss}
T {7.5 units, stands in for the main predriver's extra stage} 2900 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4000 -700 0 0 {name=N9 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 4020 -730 0 1 {name=l37 lab=xs}
C {lab_pin.sym} 3980 -700 0 0 {name=l38 lab=rd}
C {lab_pin.sym} 4020 -670 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 4020 -700 0 1 {name=l40 lab=vdd}
T {4 fins: sized for equal delay} 4060 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4000 -600 0 0 {name=N10 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 4020 -630 0 1 {name=l41 lab=xs}
C {lab_pin.sym} 3980 -600 0 0 {name=l42 lab=rd}
C {lab_pin.sym} 4020 -570 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 4020 -600 0 1 {name=l44 lab=vss}
T {3 fins: sized for equal delay with the main path} 4060 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4800 -700 0 0 {name=N11 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 4820 -730 0 1 {name=l45 lab=xt}
C {lab_pin.sym} 4780 -700 0 0 {name=l46 lab=xs}
C {lab_pin.sym} 4820 -670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 4820 -700 0 1 {name=l48 lab=vdd}
T {6 fins: fan-out 3} 4860 -710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4800 -600 0 0 {name=N12 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 4820 -630 0 1 {name=l49 lab=xt}
C {lab_pin.sym} 4780 -600 0 0 {name=l50 lab=xs}
C {lab_pin.sym} 4820 -570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 4820 -600 0 1 {name=l52 lab=vss}
T {4 fins: fan-out 3} 4860 -610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=dp}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=xt}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=vdd}
T {20 fins: 15 leg inputs} 60 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N14 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=dp}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=xt}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=vss}
T {16 fins: 15 leg inputs} 60 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=xt}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vdd}
T {20 fins: 15 leg inputs} 860 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 500 0 0 {name=N16 model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 820 470 0 1 {name=l65 lab=dn}
C {lab_pin.sym} 780 500 0 0 {name=l66 lab=xt}
C {lab_pin.sym} 820 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l68 lab=vss}
T {20 fins: 15 leg inputs, wider nmos for the pull-down's turn-on} 860 490 0 0 0.2 0.2 {}
