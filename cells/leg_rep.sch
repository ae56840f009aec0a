v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=enpu}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=enpd}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vddq}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vssq}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {One fifth of the unit leg's devices and five times its resistors, with the gate levels of the unit leg.} -400 -400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=4 m=mult}
C {lab_pin.sym} 2020 -180 0 1 {name=l1 lab=pu_mid}
C {lab_pin.sym} 1980 -150 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 2020 -120 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} 2020 -150 0 1 {name=l4 lab=vddq}
T {4 fins: one fifth of the unit pull-up} 2060 -160 0 0 0.2 0.2 {}
C {res.sym} 2000 -50 0 0 {name=R1 value="\{7755*rscale\}" m=mult}
C {lab_pin.sym} 2000 -80 0 1 {name=l5 lab=pu_mid}
C {lab_pin.sym} 2000 -20 0 1 {name=l6 lab=out}
T {five times the unit resistor} 2060 -60 0 0 0.2 0.2 {}
C {res.sym} 2000 50 0 0 {name=R2 value="\{8185*rscale\}" m=mult}
C {lab_pin.sym} 2000 20 0 1 {name=l7 lab=out}
C {lab_pin.sym} 2000 80 0 1 {name=l8 lab=pd_mid}
T {five times the unit resistor} 2060 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 m=mult}
C {lab_pin.sym} 2020 120 0 1 {name=l9 lab=pd_mid}
C {lab_pin.sym} 1980 150 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 2020 180 0 1 {name=l11 lab=vssq}
C {lab_pin.sym} 2020 150 0 1 {name=l12 lab=vssq}
T {4 fins: one fifth of the unit pull-down} 2060 140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=enpu}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=vddq}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vddq}
T {static, on the pad rails like the unit gate drive} 60 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=pg}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=enpu}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=vssq}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vssq}
T {static, on the pad rails like the unit gate drive} 60 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=enpd_b}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=enpd}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vdd}
T {static enable inverter} 60 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=enpd_b}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=enpd}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {static enable inverter} 60 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 100 0 0 {name=N7 model=pmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 820 70 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=enpd_b}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=vddq}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=vddq}
T {static, on the pad rails like the unit gate drive} 860 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=mult}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=ng}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=enpd_b}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vssq}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vssq}
T {static, on the pad rails like the unit gate drive} 860 190 0 0 0.2 0.2 {}
