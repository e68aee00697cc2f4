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

* lossless 1 ns delay of 50 ohm, as 100 lc sections of 10 ps (cutoff 32 GHz). A t line
* would not do: ngspice's transient operating point keeps its history empty, so each
* end stays 50 ohm to ground through the lane's warm-up and the receiver sits near 0 V.
.subckt delay_1ns a b gnd
cd0 a gnd 0.1p
ld1 a n1 0.5n
cd1 n1 gnd 0.2p
ld2 n1 n2 0.5n
cd2 n2 gnd 0.2p
ld3 n2 n3 0.5n
cd3 n3 gnd 0.2p
ld4 n3 n4 0.5n
cd4 n4 gnd 0.2p
ld5 n4 n5 0.5n
cd5 n5 gnd 0.2p
ld6 n5 n6 0.5n
cd6 n6 gnd 0.2p
ld7 n6 n7 0.5n
cd7 n7 gnd 0.2p
ld8 n7 n8 0.5n
cd8 n8 gnd 0.2p
ld9 n8 n9 0.5n
cd9 n9 gnd 0.2p
ld10 n9 n10 0.5n
cd10 n10 gnd 0.2p
ld11 n10 n11 0.5n
cd11 n11 gnd 0.2p
ld12 n11 n12 0.5n
cd12 n12 gnd 0.2p
ld13 n12 n13 0.5n
cd13 n13 gnd 0.2p
ld14 n13 n14 0.5n
cd14 n14 gnd 0.2p
ld15 n14 n15 0.5n
cd15 n15 gnd 0.2p
ld16 n15 n16 0.5n
cd16 n16 gnd 0.2p
ld17 n16 n17 0.5n
cd17 n17 gnd 0.2p
ld18 n17 n18 0.5n
cd18 n18 gnd 0.2p
ld19 n18 n19 0.5n
cd19 n19 gnd 0.2p
ld20 n19 n20 0.5n
cd20 n20 gnd 0.2p
ld21 n20 n21 0.5n
cd21 n21 gnd 0.2p
ld22 n21 n22 0.5n
cd22 n22 gnd 0.2p
ld23 n22 n23 0.5n
cd23 n23 gnd 0.2p
ld24 n23 n24 0.5n
cd24 n24 gnd 0.2p
ld25 n24 n25 0.5n
cd25 n25 gnd 0.2p
ld26 n25 n26 0.5n
cd26 n26 gnd 0.2p
ld27 n26 n27 0.5n
cd27 n27 gnd 0.2p
ld28 n27 n28 0.5n
cd28 n28 gnd 0.2p
ld29 n28 n29 0.5n
cd29 n29 gnd 0.2p
ld30 n29 n30 0.5n
cd30 n30 gnd 0.2p
ld31 n30 n31 0.5n
cd31 n31 gnd 0.2p
ld32 n31 n32 0.5n
cd32 n32 gnd 0.2p
ld33 n32 n33 0.5n
cd33 n33 gnd 0.2p
ld34 n33 n34 0.5n
cd34 n34 gnd 0.2p
ld35 n34 n35 0.5n
cd35 n35 gnd 0.2p
ld36 n35 n36 0.5n
cd36 n36 gnd 0.2p
ld37 n36 n37 0.5n
cd37 n37 gnd 0.2p
ld38 n37 n38 0.5n
cd38 n38 gnd 0.2p
ld39 n38 n39 0.5n
cd39 n39 gnd 0.2p
ld40 n39 n40 0.5n
cd40 n40 gnd 0.2p
ld41 n40 n41 0.5n
cd41 n41 gnd 0.2p
ld42 n41 n42 0.5n
cd42 n42 gnd 0.2p
ld43 n42 n43 0.5n
cd43 n43 gnd 0.2p
ld44 n43 n44 0.5n
cd44 n44 gnd 0.2p
ld45 n44 n45 0.5n
cd45 n45 gnd 0.2p
ld46 n45 n46 0.5n
cd46 n46 gnd 0.2p
ld47 n46 n47 0.5n
cd47 n47 gnd 0.2p
ld48 n47 n48 0.5n
cd48 n48 gnd 0.2p
ld49 n48 n49 0.5n
cd49 n49 gnd 0.2p
ld50 n49 n50 0.5n
cd50 n50 gnd 0.2p
ld51 n50 n51 0.5n
cd51 n51 gnd 0.2p
ld52 n51 n52 0.5n
cd52 n52 gnd 0.2p
ld53 n52 n53 0.5n
cd53 n53 gnd 0.2p
ld54 n53 n54 0.5n
cd54 n54 gnd 0.2p
ld55 n54 n55 0.5n
cd55 n55 gnd 0.2p
ld56 n55 n56 0.5n
cd56 n56 gnd 0.2p
ld57 n56 n57 0.5n
cd57 n57 gnd 0.2p
ld58 n57 n58 0.5n
cd58 n58 gnd 0.2p
ld59 n58 n59 0.5n
cd59 n59 gnd 0.2p
ld60 n59 n60 0.5n
cd60 n60 gnd 0.2p
ld61 n60 n61 0.5n
cd61 n61 gnd 0.2p
ld62 n61 n62 0.5n
cd62 n62 gnd 0.2p
ld63 n62 n63 0.5n
cd63 n63 gnd 0.2p
ld64 n63 n64 0.5n
cd64 n64 gnd 0.2p
ld65 n64 n65 0.5n
cd65 n65 gnd 0.2p
ld66 n65 n66 0.5n
cd66 n66 gnd 0.2p
ld67 n66 n67 0.5n
cd67 n67 gnd 0.2p
ld68 n67 n68 0.5n
cd68 n68 gnd 0.2p
ld69 n68 n69 0.5n
cd69 n69 gnd 0.2p
ld70 n69 n70 0.5n
cd70 n70 gnd 0.2p
ld71 n70 n71 0.5n
cd71 n71 gnd 0.2p
ld72 n71 n72 0.5n
cd72 n72 gnd 0.2p
ld73 n72 n73 0.5n
cd73 n73 gnd 0.2p
ld74 n73 n74 0.5n
cd74 n74 gnd 0.2p
ld75 n74 n75 0.5n
cd75 n75 gnd 0.2p
ld76 n75 n76 0.5n
cd76 n76 gnd 0.2p
ld77 n76 n77 0.5n
cd77 n77 gnd 0.2p
ld78 n77 n78 0.5n
cd78 n78 gnd 0.2p
ld79 n78 n79 0.5n
cd79 n79 gnd 0.2p
ld80 n79 n80 0.5n
cd80 n80 gnd 0.2p
ld81 n80 n81 0.5n
cd81 n81 gnd 0.2p
ld82 n81 n82 0.5n
cd82 n82 gnd 0.2p
ld83 n82 n83 0.5n
cd83 n83 gnd 0.2p
ld84 n83 n84 0.5n
cd84 n84 gnd 0.2p
ld85 n84 n85 0.5n
cd85 n85 gnd 0.2p
ld86 n85 n86 0.5n
cd86 n86 gnd 0.2p
ld87 n86 n87 0.5n
cd87 n87 gnd 0.2p
ld88 n87 n88 0.5n
cd88 n88 gnd 0.2p
ld89 n88 n89 0.5n
cd89 n89 gnd 0.2p
ld90 n89 n90 0.5n
cd90 n90 gnd 0.2p
ld91 n90 n91 0.5n
cd91 n91 gnd 0.2p
ld92 n91 n92 0.5n
cd92 n92 gnd 0.2p
ld93 n92 n93 0.5n
cd93 n93 gnd 0.2p
ld94 n93 n94 0.5n
cd94 n94 gnd 0.2p
ld95 n94 n95 0.5n
cd95 n95 gnd 0.2p
ld96 n95 n96 0.5n
cd96 n96 gnd 0.2p
ld97 n96 n97 0.5n
cd97 n97 gnd 0.2p
ld98 n97 n98 0.5n
cd98 n98 gnd 0.2p
ld99 n98 n99 0.5n
cd99 n99 gnd 0.2p
ld100 n99 b 0.5n
cd100 b gnd 0.1p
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
