v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 fins: with the pmos, equal on-resistance at the two POD levels} -40 50 0 0 0.15 0.15 {}
T {6 fins: 1.1k at VDDQ, tt} 160 50 0 0 0.15 0.15 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {iopin.sym} -300 30 0 0 {name=p2 lab=b}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en}
C {ipin.sym} -300 90 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=6 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
