* bench channel, coupled rlgc ladder of trace plus cable

* one ladder section, both lines
* skin loss is four parallel r-l pairs per line with corners at 0.05, 0.3, 1.8 and
* 10.8 GHz. dielectric loss is two series r-c branches per line with corners at 1 and
* 25 GHz. the section is short (about 6 ps) because the delay sits in the t lines.
.subckt channel_section a_p a_n b_p b_n gnd
rdc_p a_p s1_p 0.29
rdc_n a_n s1_n 0.29
lext_p s1_p s2_p 360p
lext_n s1_n s2_n 360p
kext lext_p lext_n 0.1667

rs1_p s2_p s3_p 1.61
ls1_p s2_p s3_p 5.12n
rs2_p s3_p s4_p 0.691
ls2_p s3_p s4_p 367p
rs3_p s4_p s5_p 4.97
ls3_p s4_p s5_p 440p
rs4_p s5_p b_p 10.0
ls4_p s5_p b_p 148p

rs1_n s2_n s3_n 1.61
ls1_n s2_n s3_n 5.12n
rs2_n s3_n s4_n 0.691
ls2_n s3_n s4_n 367p
rs3_n s4_n s5_n 4.97
ls3_n s4_n s5_n 440p
rs4_n s5_n b_n 10.0
ls4_n s5_n b_n 148p

cg_p b_p gnd 100f
cg_n b_n gnd 100f
cm b_p b_n 10f

rd1_p b_p d1_p 1053
cd1_p d1_p gnd 151f
rd2_p b_p d2_p 51.1
cd2_p d2_p gnd 124.5f
rd1_n b_n d1_n 1053
cd1_n d1_n gnd 151f
rd2_n b_n d2_n 51.1
cd2_n d2_n gnd 124.5f
.ends channel_section

* lossless 1 ns delay of 50 ohm, as 400 lc sections of 2.5 ps. A t line
* would not do: ngspice's transient operating point keeps its history empty, so each
* end stays 50 ohm to ground through the lane's warm-up and the receiver sits near 0 V.
.subckt delay_section a b gnd
ca a gnd 0.025p
ld a b 125p
cb b gnd 0.025p
.ends delay_section

.subckt delay_25ps a b gnd
x1 a n1 gnd delay_section
x2 n1 n2 gnd delay_section
x3 n2 n3 gnd delay_section
x4 n3 n4 gnd delay_section
x5 n4 n5 gnd delay_section
x6 n5 n6 gnd delay_section
x7 n6 n7 gnd delay_section
x8 n7 n8 gnd delay_section
x9 n8 n9 gnd delay_section
x10 n9 b gnd delay_section
.ends delay_25ps

.subckt delay_250ps a b gnd
x1 a n1 gnd delay_25ps
x2 n1 n2 gnd delay_25ps
x3 n2 n3 gnd delay_25ps
x4 n3 n4 gnd delay_25ps
x5 n4 n5 gnd delay_25ps
x6 n5 n6 gnd delay_25ps
x7 n6 n7 gnd delay_25ps
x8 n7 n8 gnd delay_25ps
x9 n8 n9 gnd delay_25ps
x10 n9 b gnd delay_25ps
.ends delay_250ps

.subckt delay_1ns a b gnd
x1 a n1 gnd delay_250ps
x2 n1 n2 gnd delay_250ps
x3 n2 n3 gnd delay_250ps
x4 n3 b gnd delay_250ps
.ends delay_1ns

.subckt channel in_p in_n out_p out_n gnd
x1 in_p in_n l1_p l1_n gnd channel_section
x2 l1_p l1_n l2_p l2_n gnd channel_section
x3 l2_p l2_n l3_p l3_n gnd channel_section
x4 l3_p l3_n l4_p l4_n gnd channel_section
x5 l4_p l4_n l5_p l5_n gnd channel_section
x6 l5_p l5_n l6_p l6_n gnd channel_section
x7 l6_p l6_n l7_p l7_n gnd channel_section
x8 l7_p l7_n l8_p l8_n gnd channel_section
x9 l8_p l8_n l9_p l9_n gnd channel_section
x10 l9_p l9_n l10_p l10_n gnd channel_section
x11 l10_p l10_n l11_p l11_n gnd channel_section
x12 l11_p l11_n l12_p l12_n gnd channel_section

* lossless delay behind the ladder
xdelay_p l12_p out_p gnd delay_1ns
xdelay_n l12_n out_n gnd delay_1ns
.ends channel
