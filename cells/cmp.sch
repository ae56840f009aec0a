v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {opin.sym} -300 90 0 0 {name=p4 lab=outp}
C {opin.sym} -300 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: starved tail keeps the offset flat over common mode} -40 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {8 fins rvt: the higher threshold keeps the pair saturated up to VDDQ} 200 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 480 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=midn}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {8 fins rvt: the higher threshold keeps the pair saturated up to VDDQ} 440 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=latp}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=latn}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=midp}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {4 fins: regeneration in 0.1 ns} 680 50 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=latn}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=latp}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=midn}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
T {4 fins: regeneration in 0.1 ns} 920 50 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=latp}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=latn}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {4 fins: regeneration in 0.1 ns} 1160 50 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=latn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=latp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {4 fins: regeneration in 0.1 ns} -40 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 240 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l29 lab=latp}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 260 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l32 lab=vdd}
T {2 fins: reset well inside 2 ns} 200 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l33 lab=latn}
C {lab_pin.sym} 460 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 500 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=vdd}
T {2 fins: reset well inside 2 ns} 440 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=midp}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
T {2 fins: reset well inside 2 ns} 680 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l41 lab=midn}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 980 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=vdd}
T {2 fins: reset well inside 2 ns} 920 250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=setp}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=latp}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=vdd}
T {2 fins: same load on latp whatever the latch holds} 1160 250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=setp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=latp}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {2 fins: same load on latp whatever the latch holds} -40 450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 240 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l53 lab=setn}
C {lab_pin.sym} 220 400 0 0 {name=l54 lab=latn}
C {lab_pin.sym} 260 430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 260 400 0 0 {name=l56 lab=vdd}
T {2 fins: same load on latn whatever the latch holds} 200 450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 480 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l57 lab=setn}
C {lab_pin.sym} 460 400 0 0 {name=l58 lab=latn}
C {lab_pin.sym} 500 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l60 lab=vss}
T {2 fins: same load on latn whatever the latch holds} 440 450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 740 370 0 0 {name=l61 lab=stackp}
C {lab_pin.sym} 700 400 0 0 {name=l62 lab=setn}
C {lab_pin.sym} 740 430 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l64 lab=vdd}
T {4 fins: series pair of the NOR latch} 680 450 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 940 400 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 980 430 0 0 {name=l67 lab=stackp}
C {lab_pin.sym} 980 400 0 0 {name=l68 lab=vdd}
T {4 fins: series pair of the NOR latch} 920 450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=setn}
C {lab_pin.sym} 1220 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=vss}
T {2 fins: NOR latch} 1160 450 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {2 fins: NOR latch} -40 650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 240 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l77 lab=stackn}
C {lab_pin.sym} 220 600 0 0 {name=l78 lab=setp}
C {lab_pin.sym} 260 630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 260 600 0 0 {name=l80 lab=vdd}
T {4 fins: series pair of the NOR latch} 200 650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 600 0 0 {name=N21 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 460 600 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 500 630 0 0 {name=l83 lab=stackn}
C {lab_pin.sym} 500 600 0 0 {name=l84 lab=vdd}
T {4 fins: series pair of the NOR latch} 440 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 570 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 700 600 0 0 {name=l86 lab=setp}
C {lab_pin.sym} 740 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l88 lab=vss}
T {2 fins: NOR latch} 680 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 600 0 0 {name=N23 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 940 600 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 980 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l92 lab=vss}
T {2 fins: NOR latch} 920 650 0 0 0.15 0.15 {}
