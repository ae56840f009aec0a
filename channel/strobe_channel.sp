* Element values from tools/channel_fit.py
.subckt strobe_channel near far ref
x1 near line1 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x2 line1 line2 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x3 line2 line3 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x4 line3 line4 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x5 line4 line5 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x6 line5 line6 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x7 line6 line7 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x8 line7 line8 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x9 line8 line9 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x10 line9 line10 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x11 line10 line11 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x12 line11 line12 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x13 line12 line13 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x14 line13 line14 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x15 line14 line15 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x16 line15 line16 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x17 line16 line17 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x18 line17 line18 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x19 line18 line19 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x20 line19 line20 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x21 line20 line21 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x22 line21 line22 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x23 line22 line23 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x24 line23 line24 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x25 line24 line25 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x26 line25 line26 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x27 line26 line27 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x28 line27 line28 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x29 line28 line29 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x30 line29 line30 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x31 line30 line31 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x32 line31 line32 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x33 line32 line33 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x34 line33 line34 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x35 line34 line35 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x36 line35 line36 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x37 line36 line37 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x38 line37 line38 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x39 line38 line39 ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x40 line39 line40 ref strobe_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x41 line40 line41 ref strobe_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x42 line41 far ref strobe_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
.ends

* ONE SECTION
.subckt strobe_channel_section line_in line_out ref rskin=0 lskin=0 rdiel=0 cdiel=0
lline line_in line_outer 184.3p
rline line_outer line_skin 0.02381
rskinline line_skin line_out {rskin}
lskinline line_skin line_out {lskin}
cline line_out ref 61.168f
rdielline line_out line_loss {rdiel}
cdielline line_loss ref {cdiel}
.ends
