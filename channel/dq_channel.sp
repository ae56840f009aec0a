* Element values from tools/channel_fit.py
.subckt dq_channel a_near dq_near b_near a_far dq_far b_far ref
x1 a_near dq_near b_near a1 dq1 b1 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x2 a1 dq1 b1 a2 dq2 b2 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x3 a2 dq2 b2 a3 dq3 b3 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x4 a3 dq3 b3 a4 dq4 b4 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x5 a4 dq4 b4 a5 dq5 b5 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x6 a5 dq5 b5 a6 dq6 b6 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x7 a6 dq6 b6 a7 dq7 b7 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x8 a7 dq7 b7 a8 dq8 b8 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x9 a8 dq8 b8 a9 dq9 b9 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x10 a9 dq9 b9 a10 dq10 b10 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x11 a10 dq10 b10 a11 dq11 b11 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x12 a11 dq11 b11 a12 dq12 b12 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x13 a12 dq12 b12 a13 dq13 b13 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x14 a13 dq13 b13 a14 dq14 b14 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x15 a14 dq14 b14 a15 dq15 b15 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x16 a15 dq15 b15 a16 dq16 b16 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x17 a16 dq16 b16 a17 dq17 b17 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x18 a17 dq17 b17 a18 dq18 b18 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x19 a18 dq18 b18 a19 dq19 b19 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x20 a19 dq19 b19 a20 dq20 b20 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x21 a20 dq20 b20 a21 dq21 b21 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x22 a21 dq21 b21 a22 dq22 b22 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x23 a22 dq22 b22 a23 dq23 b23 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x24 a23 dq23 b23 a24 dq24 b24 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x25 a24 dq24 b24 a25 dq25 b25 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x26 a25 dq25 b25 a26 dq26 b26 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x27 a26 dq26 b26 a27 dq27 b27 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x28 a27 dq27 b27 a28 dq28 b28 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x29 a28 dq28 b28 a29 dq29 b29 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x30 a29 dq29 b29 a30 dq30 b30 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x31 a30 dq30 b30 a31 dq31 b31 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x32 a31 dq31 b31 a32 dq32 b32 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x33 a32 dq32 b32 a33 dq33 b33 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x34 a33 dq33 b33 a34 dq34 b34 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x35 a34 dq34 b34 a35 dq35 b35 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x36 a35 dq35 b35 a36 dq36 b36 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x37 a36 dq36 b36 a37 dq37 b37 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x38 a37 dq37 b37 a38 dq38 b38 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x39 a38 dq38 b38 a39 dq39 b39 ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
x40 a39 dq39 b39 a40 dq40 b40 ref dq_channel_section rskin=0.4034 lskin=2.015n rdiel=4848.5 cdiel=111.53f
x41 a40 dq40 b40 a41 dq41 b41 ref dq_channel_section rskin=0.80386 lskin=140.68p rdiel=1364.7 cdiel=44.183f
x42 a41 dq41 b41 a_far dq_far b_far ref dq_channel_section rskin=4.6128 lskin=91.473p rdiel=86.805 cdiel=54.716f
.ends

* ONE SECTION
.subckt dq_channel_section a_in dq_in b_in a_out dq_out b_out ref rskin=0 lskin=0 rdiel=0 cdiel=0
la a_in a_outer 184.3p
ra a_outer a_skin 0.02381
rskina a_skin a_out {rskin}
lskina a_skin a_out {lskin}
ca a_out ref 56.887f
rdiela a_out a_loss {rdiel}
cdiela a_loss ref {cdiel}

ldq dq_in dq_outer 184.3p
rdq dq_outer dq_skin 0.02381
rskindq dq_skin dq_out {rskin}
lskindq dq_skin dq_out {lskin}
cdq dq_out ref 52.605f
rdieldq dq_out dq_loss {rdiel}
cdieldq dq_loss ref {cdiel}

lb b_in b_outer 184.3p
rb b_outer b_skin 0.02381
rskinb b_skin b_out {rskin}
lskinb b_skin b_out {lskin}
cb b_out ref 56.887f
rdielb b_out b_loss {rdiel}
cdielb b_loss ref {cdiel}

* NEIGHBOURS
kadq la ldq 0.06
cadq a_out dq_out 4.2818f
kdqb ldq lb 0.06
cdqb dq_out b_out 4.2818f
kab la lb 0.01
.ends
