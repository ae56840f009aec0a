v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vref}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {opin.sym} -300 120 0 0 {name=p4 lab=outb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{8000*rscale\}" m=1}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=nbias}
T {8k: 36 uA reference at tt, tail current tracks vdd} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2 m=1}
C {lab_pin.sym} 440 -30 2 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 30 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l6 sig_type=std_logic lab=vss}
T {2 fins: mirror diode} 360 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=8 m=1}
C {lab_pin.sym} 860 -30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 2 0 {name=l10 sig_type=std_logic lab=vss}
T {8 fins: 4x mirror, 130 uA tail at tt} 780 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=12 m=1}
C {lab_pin.sym} 1280 -30 2 0 {name=l11 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 30 2 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {12 fins slvt: 0.87 mS a side at the POD common mode} 1200 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=N4 model=nmos_slvt l=20n nfin=12 m=1}
C {lab_pin.sym} 20 190 2 0 {name=l15 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} -20 220 0 0 {name=l16 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 250 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 220 2 0 {name=l18 sig_type=std_logic lab=vss}
T {12 fins slvt: 0.87 mS a side at the POD common mode} -60 265 0 0 0.2 0.2 {}
C {res.sym} 420 220 0 0 {name=R2 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 420 190 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 250 2 0 {name=l20 sig_type=std_logic lab=amp_n}
T {3k: 0.2 V drop, pole above 8 GHz with the coupling load} 360 265 0 0 0.2 0.2 {}
C {res.sym} 840 220 0 0 {name=R3 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 840 190 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 250 2 0 {name=l22 sig_type=std_logic lab=amp_p}
T {3k: 0.2 V drop, pole above 8 GHz with the coupling load} 780 265 0 0 0.2 0.2 {}
C {capa.sym} 1260 220 0 0 {name=C1 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 1260 190 2 0 {name=l23 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1260 250 2 0 {name=l24 sig_type=std_logic lab=couple_n}
T {10 fF: far above the inverter input, bias settles in 1 ns} 1200 265 0 0 0.2 0.2 {}
C {capa.sym} 0 440 0 0 {name=C2 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 0 410 2 0 {name=l25 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 0 470 2 0 {name=l26 sig_type=std_logic lab=couple_p}
T {10 fF: far above the inverter input, bias settles in 1 ns} -60 485 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 440 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 440 410 2 0 {name=l27 sig_type=std_logic lab=rise}
C {lab_pin.sym} 400 440 0 0 {name=l28 sig_type=std_logic lab=couple_n}
C {lab_pin.sym} 440 470 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 440 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {2 fins: self-biased gain stage, 13 dB to here at 8 GHz ss} 360 485 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 440 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 860 410 2 0 {name=l31 sig_type=std_logic lab=rise}
C {lab_pin.sym} 820 440 0 0 {name=l32 sig_type=std_logic lab=couple_n}
C {lab_pin.sym} 860 470 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 440 2 0 {name=l34 sig_type=std_logic lab=vss}
T {2 fins: self-biased gain stage, 13 dB to here at 8 GHz ss} 780 485 0 0 0.2 0.2 {}
C {res.sym} 1260 440 0 0 {name=R4 value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 1260 410 2 0 {name=l35 sig_type=std_logic lab=rise}
C {lab_pin.sym} 1260 470 2 0 {name=l36 sig_type=std_logic lab=couple_n}
T {100k: holds the inverter at its threshold, keeps its gain} 1200 485 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 660 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 630 2 0 {name=l37 sig_type=std_logic lab=fall}
C {lab_pin.sym} -20 660 0 0 {name=l38 sig_type=std_logic lab=couple_p}
C {lab_pin.sym} 20 690 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins: self-biased gain stage, 13 dB to here at 8 GHz ss} -60 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 660 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 440 630 2 0 {name=l41 sig_type=std_logic lab=fall}
C {lab_pin.sym} 400 660 0 0 {name=l42 sig_type=std_logic lab=couple_p}
C {lab_pin.sym} 440 690 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: self-biased gain stage, 13 dB to here at 8 GHz ss} 360 705 0 0 0.2 0.2 {}
C {res.sym} 840 660 0 0 {name=R5 value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 840 630 2 0 {name=l45 sig_type=std_logic lab=fall}
C {lab_pin.sym} 840 690 2 0 {name=l46 sig_type=std_logic lab=couple_p}
T {100k: holds the inverter at its threshold, keeps its gain} 780 705 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 660 0 0 {name=N9 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1280 630 2 0 {name=l47 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1240 660 0 0 {name=l48 sig_type=std_logic lab=rise}
C {lab_pin.sym} 1280 690 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {3 fins: squares the clock for the output stage} 1200 705 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 880 0 0 {name=N10 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 850 2 0 {name=l51 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 880 0 0 {name=l52 sig_type=std_logic lab=rise}
C {lab_pin.sym} 20 910 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 2 0 {name=l54 sig_type=std_logic lab=vss}
T {3 fins: squares the clock for the output stage} -60 925 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 880 0 0 {name=N11 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 440 850 2 0 {name=l55 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 400 880 0 0 {name=l56 sig_type=std_logic lab=fall}
C {lab_pin.sym} 440 910 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {3 fins: squares the clock for the output stage} 360 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 880 0 0 {name=N12 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 860 850 2 0 {name=l59 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 820 880 0 0 {name=l60 sig_type=std_logic lab=fall}
C {lab_pin.sym} 860 910 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 2 0 {name=l62 sig_type=std_logic lab=vss}
T {3 fins: squares the clock for the output stage} 780 925 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 880 0 0 {name=N13 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1280 850 2 0 {name=l63 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1240 880 0 0 {name=l64 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1280 910 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {1 fin: weak cross-coupling keeps out and outb complementary} 1200 925 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1070 2 0 {name=l67 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 1100 0 0 {name=l68 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 20 1130 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 2 0 {name=l70 sig_type=std_logic lab=vss}
T {1 fin: weak cross-coupling keeps out and outb complementary} -60 1145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1100 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 1070 2 0 {name=l71 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 400 1100 0 0 {name=l72 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 440 1130 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {1 fin: weak cross-coupling keeps out and outb complementary} 360 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 1100 0 0 {name=N16 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 1070 2 0 {name=l75 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 820 1100 0 0 {name=l76 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 860 1130 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 2 0 {name=l78 sig_type=std_logic lab=vss}
T {1 fin: weak cross-coupling keeps out and outb complementary} 780 1145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 1100 0 0 {name=N17 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 1280 1070 2 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 1100 0 0 {name=l80 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1280 1130 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1100 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {6 fins: one slicer clock, 10 ps edges at ss} 1200 1145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N18 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 1290 2 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1320 0 0 {name=l84 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 1350 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 2 0 {name=l86 sig_type=std_logic lab=vss}
T {6 fins: one slicer clock, 10 ps edges at ss} -60 1365 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 1320 0 0 {name=N19 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 440 1290 2 0 {name=l87 sig_type=std_logic lab=outb}
C {lab_pin.sym} 400 1320 0 0 {name=l88 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 440 1350 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {6 fins: one slicer clock, 10 ps edges at ss} 360 1365 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 1320 0 0 {name=N20 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 860 1290 2 0 {name=l91 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 1320 0 0 {name=l92 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 860 1350 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1320 2 0 {name=l94 sig_type=std_logic lab=vss}
T {6 fins: one slicer clock, 10 ps edges at ss} 780 1365 0 0 0.2 0.2 {}
