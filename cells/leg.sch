v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=enpu}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=enpd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=pad}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vddq}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vssq}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {The NAND and NOR that drive the output gates sit on vddq and vssq, the rails of the output devices' sources.} -400 -430 0 0 0.2 0.2 {}
T {An off pull-up then keeps Vgs = 0 while the package moves vddq, and the on-resistance follows VDDQ as in the ZQ replica.} -400 -400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=20 m=mult}
C {lab_pin.sym} 2020 -180 0 1 {name=l1 lab=pu_mid}
C {lab_pin.sym} 1980 -150 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 2020 -120 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} 2020 -150 0 1 {name=l4 lab=vddq}
T {20 fins: 370 ohm at tt, a fifth of the unit, so mid-swing and 0.75 VDDQ agree within 1.1 %} 2060 -160 0 0 0.2 0.2 {}
C {res.sym} 2000 -50 0 0 {name=R1 value="\{1551*rscale\}" m=mult}
C {lab_pin.sym} 2000 -80 0 1 {name=l5 lab=pu_mid}
C {lab_pin.sym} 2000 -20 0 1 {name=l6 lab=pad}
T {rest of the 1920 ohm unit at 0.75 VDDQ, tt} 2060 -60 0 0 0.2 0.2 {}
C {res.sym} 2000 50 0 0 {name=R2 value="\{1637*rscale\}" m=mult}
C {lab_pin.sym} 2000 20 0 1 {name=l7 lab=pad}
C {lab_pin.sym} 2000 80 0 1 {name=l8 lab=pd_mid}
T {rest of the 1920 ohm unit at 0.75 VDDQ, tt} 2060 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=20 m=mult}
C {lab_pin.sym} 2020 120 0 1 {name=l9 lab=pd_mid}
C {lab_pin.sym} 1980 150 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 2020 180 0 1 {name=l11 lab=vssq}
C {lab_pin.sym} 2020 150 0 1 {name=l12 lab=vssq}
T {20 fins: 285 ohm at tt, 15 % of the unit, so the two points agree within 0.7 %} 2060 140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=3 m=mult}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=vddq}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vddq}
T {3 fins: turns the pull-up off on a falling edge} 60 -210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 -200 0 0 {name=N4 model=pmos_lvt l=20n nfin=2 m=mult}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=enpu}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=vddq}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vddq}
T {2 fins: holds a disabled pull-up off} 860 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=mult}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=pg}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=nand_mid}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=vssq}
T {4 fins: pulls the pull-up gate down on a rising edge} 60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 -100 0 0 {name=N6 model=nmos_lvt l=20n nfin=6 m=mult}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=nand_mid}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=enpu}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=vssq}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=vssq}
T {6 fins: static enable, wider to keep the stack fast} 860 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 100 0 0 {name=N7 model=pmos_lvt l=20n nfin=8 m=mult}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=nor_mid}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=enpd_b}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=vddq}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=vddq}
T {8 fins: static enable, wider to keep the stack fast} 60 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N8 model=pmos_lvt l=20n nfin=6 m=mult}
C {lab_pin.sym} 820 70 0 1 {name=l33 lab=ng}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 820 130 0 1 {name=l35 lab=nor_mid}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=vddq}
T {6 fins: lifts the pull-down gate on a falling edge} 860 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 m=mult}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=ng}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=vssq}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=vssq}
T {4 fins: releases the pull-down on a rising edge, which starts the pad's rise} 60 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 m=mult}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=ng}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=enpd_b}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=vssq}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=vssq}
T {2 fins: holds a disabled pull-down off} 860 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 350 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 320 0 1 {name=l45 lab=enpd_b}
C {lab_pin.sym} -20 350 0 0 {name=l46 lab=enpd}
C {lab_pin.sym} 20 380 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l48 lab=vdd}
T {static enable inverter} 60 340 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 450 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 420 0 1 {name=l49 lab=enpd_b}
C {lab_pin.sym} -20 450 0 0 {name=l50 lab=enpd}
C {lab_pin.sym} 20 480 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l52 lab=vss}
T {static enable inverter} 60 440 0 0 0.2 0.2 {}
