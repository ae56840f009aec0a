v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname mult=@mult"
template="name=x1 mult=1"
}
V {}
S {}
E {}
B 4 -60 -135 60 135 {}
T {@symname} -40 -155 0 0 0.3 0.3 {}
T {x@mult} -40 -10 0 0 0.3 0.3 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=dp dir=in}
L 4 -60 -120 -40 -120 {}
T {dp} -35 -125 0 0 0.2 0.2 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=dn dir=in}
L 4 -60 -90 -40 -90 {}
T {dn} -35 -95 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=enpu dir=in}
L 4 -60 -60 -40 -60 {}
T {enpu} -35 -65 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=enpd dir=in}
L 4 -60 -30 -40 -30 {}
T {enpd} -35 -35 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pad dir=inout}
L 4 -60 0 -40 0 {}
T {pad} -35 -5 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vddq dir=inout}
L 4 -60 30 -40 30 {}
T {vddq} -35 25 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vssq dir=inout}
L 4 -60 60 -40 60 {}
T {vssq} -35 55 0 0 0.2 0.2 {}
B 5 -62.5 87.5 -57.5 92.5 {name=vdd dir=inout}
L 4 -60 90 -40 90 {}
T {vdd} -35 85 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vss dir=inout}
L 4 -60 120 -40 120 {}
T {vss} -35 115 0 0 0.2 0.2 {}
