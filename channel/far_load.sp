* An aggressor lane of the byte away from the victim: the DQ line of dq_channel, element for
* element, without its neighbours, from the controller pad to the DRAM's ODT.
.subckt far_load near ref vddq_board
xcontroller near ref pad_ctrl
x1 near n1 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x2 n1 n2 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x3 n2 n3 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x4 n3 n4 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x5 n4 n5 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x6 n5 n6 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x7 n6 n7 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x8 n7 n8 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x9 n8 n9 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x10 n9 n10 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x11 n10 n11 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x12 n11 n12 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x13 n12 n13 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x14 n13 n14 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x15 n14 n15 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x16 n15 n16 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x17 n16 n17 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x18 n17 n18 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x19 n18 n19 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x20 n19 n20 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x21 n20 n21 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x22 n21 n22 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x23 n22 n23 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x24 n23 n24 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x25 n24 n25 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x26 n25 n26 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x27 n26 n27 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x28 n27 n28 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x29 n28 n29 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x30 n29 n30 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x31 n30 n31 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x32 n31 n32 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x33 n32 n33 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x34 n33 n34 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x35 n34 n35 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x36 n35 n36 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x37 n36 n37 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x38 n37 n38 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x39 n38 n39 ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x40 n39 n40 ref far_line_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x41 n40 n41 ref far_line_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x42 n41 far ref far_line_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
xdram far ref pad_dram
rterm far vddq_board 50                        $ DRAM ODT, calibrated on its own die
.ends

* ONE SECTION, THE DQ LINE OF dq_channel_section
.subckt far_line_section line_in line_out ref rskin=0 lskin=0 rdiel=0 cdiel=0
l line_in outer 184.3p
r outer skin 0.02381
rskin skin line_out {rskin}
lskin skin line_out {lskin}
c line_out ref 52.605f
rdiel line_out loss {rdiel}
cdiel loss ref {cdiel}
.ends
