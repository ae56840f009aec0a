.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst ck2g main post vdd vss

* DIVIDER
* Clocked by ck90 so that the 8:4 outputs change near 2 UI, a UI from both retiming edges.
* A change near 0 UI would clear them as well but would send d2 and d3 ahead of d0 and d1.
xdiv ck90 rst ck2g ck2gb vdd vss div2

* 8:4
xmux84 d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck2gb s0 s1 s2 s3 vdd vss mux84

* RETIMERS
xretime0 s0 ck270 r0 vdd vss dff
xretime1 s1 ck270 r1 vdd vss dff
xretime2 s2 ck90 r2 vdd vss dff
xretime3 s3 ck90 r3 vdd vss dff

* 4:1
xmain r0 r1 r2 r3 ck0 ck90 ck180 ck270 main vdd vss mux41
* Streams rotated by one give the post-cursor exactly one UI late.
xpost r3 r0 r1 r2 ck0 ck90 ck180 ck270 post vdd vss mux41
.ends
