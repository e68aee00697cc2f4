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
.subckt delay_1ns a b gnd
cd0 a gnd 0.025p
ld1 a n1 125p
cd1 n1 gnd 0.05p
ld2 n1 n2 125p
cd2 n2 gnd 0.05p
ld3 n2 n3 125p
cd3 n3 gnd 0.05p
ld4 n3 n4 125p
cd4 n4 gnd 0.05p
ld5 n4 n5 125p
cd5 n5 gnd 0.05p
ld6 n5 n6 125p
cd6 n6 gnd 0.05p
ld7 n6 n7 125p
cd7 n7 gnd 0.05p
ld8 n7 n8 125p
cd8 n8 gnd 0.05p
ld9 n8 n9 125p
cd9 n9 gnd 0.05p
ld10 n9 n10 125p
cd10 n10 gnd 0.05p
ld11 n10 n11 125p
cd11 n11 gnd 0.05p
ld12 n11 n12 125p
cd12 n12 gnd 0.05p
ld13 n12 n13 125p
cd13 n13 gnd 0.05p
ld14 n13 n14 125p
cd14 n14 gnd 0.05p
ld15 n14 n15 125p
cd15 n15 gnd 0.05p
ld16 n15 n16 125p
cd16 n16 gnd 0.05p
ld17 n16 n17 125p
cd17 n17 gnd 0.05p
ld18 n17 n18 125p
cd18 n18 gnd 0.05p
ld19 n18 n19 125p
cd19 n19 gnd 0.05p
ld20 n19 n20 125p
cd20 n20 gnd 0.05p
ld21 n20 n21 125p
cd21 n21 gnd 0.05p
ld22 n21 n22 125p
cd22 n22 gnd 0.05p
ld23 n22 n23 125p
cd23 n23 gnd 0.05p
ld24 n23 n24 125p
cd24 n24 gnd 0.05p
ld25 n24 n25 125p
cd25 n25 gnd 0.05p
ld26 n25 n26 125p
cd26 n26 gnd 0.05p
ld27 n26 n27 125p
cd27 n27 gnd 0.05p
ld28 n27 n28 125p
cd28 n28 gnd 0.05p
ld29 n28 n29 125p
cd29 n29 gnd 0.05p
ld30 n29 n30 125p
cd30 n30 gnd 0.05p
ld31 n30 n31 125p
cd31 n31 gnd 0.05p
ld32 n31 n32 125p
cd32 n32 gnd 0.05p
ld33 n32 n33 125p
cd33 n33 gnd 0.05p
ld34 n33 n34 125p
cd34 n34 gnd 0.05p
ld35 n34 n35 125p
cd35 n35 gnd 0.05p
ld36 n35 n36 125p
cd36 n36 gnd 0.05p
ld37 n36 n37 125p
cd37 n37 gnd 0.05p
ld38 n37 n38 125p
cd38 n38 gnd 0.05p
ld39 n38 n39 125p
cd39 n39 gnd 0.05p
ld40 n39 n40 125p
cd40 n40 gnd 0.05p
ld41 n40 n41 125p
cd41 n41 gnd 0.05p
ld42 n41 n42 125p
cd42 n42 gnd 0.05p
ld43 n42 n43 125p
cd43 n43 gnd 0.05p
ld44 n43 n44 125p
cd44 n44 gnd 0.05p
ld45 n44 n45 125p
cd45 n45 gnd 0.05p
ld46 n45 n46 125p
cd46 n46 gnd 0.05p
ld47 n46 n47 125p
cd47 n47 gnd 0.05p
ld48 n47 n48 125p
cd48 n48 gnd 0.05p
ld49 n48 n49 125p
cd49 n49 gnd 0.05p
ld50 n49 n50 125p
cd50 n50 gnd 0.05p
ld51 n50 n51 125p
cd51 n51 gnd 0.05p
ld52 n51 n52 125p
cd52 n52 gnd 0.05p
ld53 n52 n53 125p
cd53 n53 gnd 0.05p
ld54 n53 n54 125p
cd54 n54 gnd 0.05p
ld55 n54 n55 125p
cd55 n55 gnd 0.05p
ld56 n55 n56 125p
cd56 n56 gnd 0.05p
ld57 n56 n57 125p
cd57 n57 gnd 0.05p
ld58 n57 n58 125p
cd58 n58 gnd 0.05p
ld59 n58 n59 125p
cd59 n59 gnd 0.05p
ld60 n59 n60 125p
cd60 n60 gnd 0.05p
ld61 n60 n61 125p
cd61 n61 gnd 0.05p
ld62 n61 n62 125p
cd62 n62 gnd 0.05p
ld63 n62 n63 125p
cd63 n63 gnd 0.05p
ld64 n63 n64 125p
cd64 n64 gnd 0.05p
ld65 n64 n65 125p
cd65 n65 gnd 0.05p
ld66 n65 n66 125p
cd66 n66 gnd 0.05p
ld67 n66 n67 125p
cd67 n67 gnd 0.05p
ld68 n67 n68 125p
cd68 n68 gnd 0.05p
ld69 n68 n69 125p
cd69 n69 gnd 0.05p
ld70 n69 n70 125p
cd70 n70 gnd 0.05p
ld71 n70 n71 125p
cd71 n71 gnd 0.05p
ld72 n71 n72 125p
cd72 n72 gnd 0.05p
ld73 n72 n73 125p
cd73 n73 gnd 0.05p
ld74 n73 n74 125p
cd74 n74 gnd 0.05p
ld75 n74 n75 125p
cd75 n75 gnd 0.05p
ld76 n75 n76 125p
cd76 n76 gnd 0.05p
ld77 n76 n77 125p
cd77 n77 gnd 0.05p
ld78 n77 n78 125p
cd78 n78 gnd 0.05p
ld79 n78 n79 125p
cd79 n79 gnd 0.05p
ld80 n79 n80 125p
cd80 n80 gnd 0.05p
ld81 n80 n81 125p
cd81 n81 gnd 0.05p
ld82 n81 n82 125p
cd82 n82 gnd 0.05p
ld83 n82 n83 125p
cd83 n83 gnd 0.05p
ld84 n83 n84 125p
cd84 n84 gnd 0.05p
ld85 n84 n85 125p
cd85 n85 gnd 0.05p
ld86 n85 n86 125p
cd86 n86 gnd 0.05p
ld87 n86 n87 125p
cd87 n87 gnd 0.05p
ld88 n87 n88 125p
cd88 n88 gnd 0.05p
ld89 n88 n89 125p
cd89 n89 gnd 0.05p
ld90 n89 n90 125p
cd90 n90 gnd 0.05p
ld91 n90 n91 125p
cd91 n91 gnd 0.05p
ld92 n91 n92 125p
cd92 n92 gnd 0.05p
ld93 n92 n93 125p
cd93 n93 gnd 0.05p
ld94 n93 n94 125p
cd94 n94 gnd 0.05p
ld95 n94 n95 125p
cd95 n95 gnd 0.05p
ld96 n95 n96 125p
cd96 n96 gnd 0.05p
ld97 n96 n97 125p
cd97 n97 gnd 0.05p
ld98 n97 n98 125p
cd98 n98 gnd 0.05p
ld99 n98 n99 125p
cd99 n99 gnd 0.05p
ld100 n99 n100 125p
cd100 n100 gnd 0.05p
ld101 n100 n101 125p
cd101 n101 gnd 0.05p
ld102 n101 n102 125p
cd102 n102 gnd 0.05p
ld103 n102 n103 125p
cd103 n103 gnd 0.05p
ld104 n103 n104 125p
cd104 n104 gnd 0.05p
ld105 n104 n105 125p
cd105 n105 gnd 0.05p
ld106 n105 n106 125p
cd106 n106 gnd 0.05p
ld107 n106 n107 125p
cd107 n107 gnd 0.05p
ld108 n107 n108 125p
cd108 n108 gnd 0.05p
ld109 n108 n109 125p
cd109 n109 gnd 0.05p
ld110 n109 n110 125p
cd110 n110 gnd 0.05p
ld111 n110 n111 125p
cd111 n111 gnd 0.05p
ld112 n111 n112 125p
cd112 n112 gnd 0.05p
ld113 n112 n113 125p
cd113 n113 gnd 0.05p
ld114 n113 n114 125p
cd114 n114 gnd 0.05p
ld115 n114 n115 125p
cd115 n115 gnd 0.05p
ld116 n115 n116 125p
cd116 n116 gnd 0.05p
ld117 n116 n117 125p
cd117 n117 gnd 0.05p
ld118 n117 n118 125p
cd118 n118 gnd 0.05p
ld119 n118 n119 125p
cd119 n119 gnd 0.05p
ld120 n119 n120 125p
cd120 n120 gnd 0.05p
ld121 n120 n121 125p
cd121 n121 gnd 0.05p
ld122 n121 n122 125p
cd122 n122 gnd 0.05p
ld123 n122 n123 125p
cd123 n123 gnd 0.05p
ld124 n123 n124 125p
cd124 n124 gnd 0.05p
ld125 n124 n125 125p
cd125 n125 gnd 0.05p
ld126 n125 n126 125p
cd126 n126 gnd 0.05p
ld127 n126 n127 125p
cd127 n127 gnd 0.05p
ld128 n127 n128 125p
cd128 n128 gnd 0.05p
ld129 n128 n129 125p
cd129 n129 gnd 0.05p
ld130 n129 n130 125p
cd130 n130 gnd 0.05p
ld131 n130 n131 125p
cd131 n131 gnd 0.05p
ld132 n131 n132 125p
cd132 n132 gnd 0.05p
ld133 n132 n133 125p
cd133 n133 gnd 0.05p
ld134 n133 n134 125p
cd134 n134 gnd 0.05p
ld135 n134 n135 125p
cd135 n135 gnd 0.05p
ld136 n135 n136 125p
cd136 n136 gnd 0.05p
ld137 n136 n137 125p
cd137 n137 gnd 0.05p
ld138 n137 n138 125p
cd138 n138 gnd 0.05p
ld139 n138 n139 125p
cd139 n139 gnd 0.05p
ld140 n139 n140 125p
cd140 n140 gnd 0.05p
ld141 n140 n141 125p
cd141 n141 gnd 0.05p
ld142 n141 n142 125p
cd142 n142 gnd 0.05p
ld143 n142 n143 125p
cd143 n143 gnd 0.05p
ld144 n143 n144 125p
cd144 n144 gnd 0.05p
ld145 n144 n145 125p
cd145 n145 gnd 0.05p
ld146 n145 n146 125p
cd146 n146 gnd 0.05p
ld147 n146 n147 125p
cd147 n147 gnd 0.05p
ld148 n147 n148 125p
cd148 n148 gnd 0.05p
ld149 n148 n149 125p
cd149 n149 gnd 0.05p
ld150 n149 n150 125p
cd150 n150 gnd 0.05p
ld151 n150 n151 125p
cd151 n151 gnd 0.05p
ld152 n151 n152 125p
cd152 n152 gnd 0.05p
ld153 n152 n153 125p
cd153 n153 gnd 0.05p
ld154 n153 n154 125p
cd154 n154 gnd 0.05p
ld155 n154 n155 125p
cd155 n155 gnd 0.05p
ld156 n155 n156 125p
cd156 n156 gnd 0.05p
ld157 n156 n157 125p
cd157 n157 gnd 0.05p
ld158 n157 n158 125p
cd158 n158 gnd 0.05p
ld159 n158 n159 125p
cd159 n159 gnd 0.05p
ld160 n159 n160 125p
cd160 n160 gnd 0.05p
ld161 n160 n161 125p
cd161 n161 gnd 0.05p
ld162 n161 n162 125p
cd162 n162 gnd 0.05p
ld163 n162 n163 125p
cd163 n163 gnd 0.05p
ld164 n163 n164 125p
cd164 n164 gnd 0.05p
ld165 n164 n165 125p
cd165 n165 gnd 0.05p
ld166 n165 n166 125p
cd166 n166 gnd 0.05p
ld167 n166 n167 125p
cd167 n167 gnd 0.05p
ld168 n167 n168 125p
cd168 n168 gnd 0.05p
ld169 n168 n169 125p
cd169 n169 gnd 0.05p
ld170 n169 n170 125p
cd170 n170 gnd 0.05p
ld171 n170 n171 125p
cd171 n171 gnd 0.05p
ld172 n171 n172 125p
cd172 n172 gnd 0.05p
ld173 n172 n173 125p
cd173 n173 gnd 0.05p
ld174 n173 n174 125p
cd174 n174 gnd 0.05p
ld175 n174 n175 125p
cd175 n175 gnd 0.05p
ld176 n175 n176 125p
cd176 n176 gnd 0.05p
ld177 n176 n177 125p
cd177 n177 gnd 0.05p
ld178 n177 n178 125p
cd178 n178 gnd 0.05p
ld179 n178 n179 125p
cd179 n179 gnd 0.05p
ld180 n179 n180 125p
cd180 n180 gnd 0.05p
ld181 n180 n181 125p
cd181 n181 gnd 0.05p
ld182 n181 n182 125p
cd182 n182 gnd 0.05p
ld183 n182 n183 125p
cd183 n183 gnd 0.05p
ld184 n183 n184 125p
cd184 n184 gnd 0.05p
ld185 n184 n185 125p
cd185 n185 gnd 0.05p
ld186 n185 n186 125p
cd186 n186 gnd 0.05p
ld187 n186 n187 125p
cd187 n187 gnd 0.05p
ld188 n187 n188 125p
cd188 n188 gnd 0.05p
ld189 n188 n189 125p
cd189 n189 gnd 0.05p
ld190 n189 n190 125p
cd190 n190 gnd 0.05p
ld191 n190 n191 125p
cd191 n191 gnd 0.05p
ld192 n191 n192 125p
cd192 n192 gnd 0.05p
ld193 n192 n193 125p
cd193 n193 gnd 0.05p
ld194 n193 n194 125p
cd194 n194 gnd 0.05p
ld195 n194 n195 125p
cd195 n195 gnd 0.05p
ld196 n195 n196 125p
cd196 n196 gnd 0.05p
ld197 n196 n197 125p
cd197 n197 gnd 0.05p
ld198 n197 n198 125p
cd198 n198 gnd 0.05p
ld199 n198 n199 125p
cd199 n199 gnd 0.05p
ld200 n199 n200 125p
cd200 n200 gnd 0.05p
ld201 n200 n201 125p
cd201 n201 gnd 0.05p
ld202 n201 n202 125p
cd202 n202 gnd 0.05p
ld203 n202 n203 125p
cd203 n203 gnd 0.05p
ld204 n203 n204 125p
cd204 n204 gnd 0.05p
ld205 n204 n205 125p
cd205 n205 gnd 0.05p
ld206 n205 n206 125p
cd206 n206 gnd 0.05p
ld207 n206 n207 125p
cd207 n207 gnd 0.05p
ld208 n207 n208 125p
cd208 n208 gnd 0.05p
ld209 n208 n209 125p
cd209 n209 gnd 0.05p
ld210 n209 n210 125p
cd210 n210 gnd 0.05p
ld211 n210 n211 125p
cd211 n211 gnd 0.05p
ld212 n211 n212 125p
cd212 n212 gnd 0.05p
ld213 n212 n213 125p
cd213 n213 gnd 0.05p
ld214 n213 n214 125p
cd214 n214 gnd 0.05p
ld215 n214 n215 125p
cd215 n215 gnd 0.05p
ld216 n215 n216 125p
cd216 n216 gnd 0.05p
ld217 n216 n217 125p
cd217 n217 gnd 0.05p
ld218 n217 n218 125p
cd218 n218 gnd 0.05p
ld219 n218 n219 125p
cd219 n219 gnd 0.05p
ld220 n219 n220 125p
cd220 n220 gnd 0.05p
ld221 n220 n221 125p
cd221 n221 gnd 0.05p
ld222 n221 n222 125p
cd222 n222 gnd 0.05p
ld223 n222 n223 125p
cd223 n223 gnd 0.05p
ld224 n223 n224 125p
cd224 n224 gnd 0.05p
ld225 n224 n225 125p
cd225 n225 gnd 0.05p
ld226 n225 n226 125p
cd226 n226 gnd 0.05p
ld227 n226 n227 125p
cd227 n227 gnd 0.05p
ld228 n227 n228 125p
cd228 n228 gnd 0.05p
ld229 n228 n229 125p
cd229 n229 gnd 0.05p
ld230 n229 n230 125p
cd230 n230 gnd 0.05p
ld231 n230 n231 125p
cd231 n231 gnd 0.05p
ld232 n231 n232 125p
cd232 n232 gnd 0.05p
ld233 n232 n233 125p
cd233 n233 gnd 0.05p
ld234 n233 n234 125p
cd234 n234 gnd 0.05p
ld235 n234 n235 125p
cd235 n235 gnd 0.05p
ld236 n235 n236 125p
cd236 n236 gnd 0.05p
ld237 n236 n237 125p
cd237 n237 gnd 0.05p
ld238 n237 n238 125p
cd238 n238 gnd 0.05p
ld239 n238 n239 125p
cd239 n239 gnd 0.05p
ld240 n239 n240 125p
cd240 n240 gnd 0.05p
ld241 n240 n241 125p
cd241 n241 gnd 0.05p
ld242 n241 n242 125p
cd242 n242 gnd 0.05p
ld243 n242 n243 125p
cd243 n243 gnd 0.05p
ld244 n243 n244 125p
cd244 n244 gnd 0.05p
ld245 n244 n245 125p
cd245 n245 gnd 0.05p
ld246 n245 n246 125p
cd246 n246 gnd 0.05p
ld247 n246 n247 125p
cd247 n247 gnd 0.05p
ld248 n247 n248 125p
cd248 n248 gnd 0.05p
ld249 n248 n249 125p
cd249 n249 gnd 0.05p
ld250 n249 n250 125p
cd250 n250 gnd 0.05p
ld251 n250 n251 125p
cd251 n251 gnd 0.05p
ld252 n251 n252 125p
cd252 n252 gnd 0.05p
ld253 n252 n253 125p
cd253 n253 gnd 0.05p
ld254 n253 n254 125p
cd254 n254 gnd 0.05p
ld255 n254 n255 125p
cd255 n255 gnd 0.05p
ld256 n255 n256 125p
cd256 n256 gnd 0.05p
ld257 n256 n257 125p
cd257 n257 gnd 0.05p
ld258 n257 n258 125p
cd258 n258 gnd 0.05p
ld259 n258 n259 125p
cd259 n259 gnd 0.05p
ld260 n259 n260 125p
cd260 n260 gnd 0.05p
ld261 n260 n261 125p
cd261 n261 gnd 0.05p
ld262 n261 n262 125p
cd262 n262 gnd 0.05p
ld263 n262 n263 125p
cd263 n263 gnd 0.05p
ld264 n263 n264 125p
cd264 n264 gnd 0.05p
ld265 n264 n265 125p
cd265 n265 gnd 0.05p
ld266 n265 n266 125p
cd266 n266 gnd 0.05p
ld267 n266 n267 125p
cd267 n267 gnd 0.05p
ld268 n267 n268 125p
cd268 n268 gnd 0.05p
ld269 n268 n269 125p
cd269 n269 gnd 0.05p
ld270 n269 n270 125p
cd270 n270 gnd 0.05p
ld271 n270 n271 125p
cd271 n271 gnd 0.05p
ld272 n271 n272 125p
cd272 n272 gnd 0.05p
ld273 n272 n273 125p
cd273 n273 gnd 0.05p
ld274 n273 n274 125p
cd274 n274 gnd 0.05p
ld275 n274 n275 125p
cd275 n275 gnd 0.05p
ld276 n275 n276 125p
cd276 n276 gnd 0.05p
ld277 n276 n277 125p
cd277 n277 gnd 0.05p
ld278 n277 n278 125p
cd278 n278 gnd 0.05p
ld279 n278 n279 125p
cd279 n279 gnd 0.05p
ld280 n279 n280 125p
cd280 n280 gnd 0.05p
ld281 n280 n281 125p
cd281 n281 gnd 0.05p
ld282 n281 n282 125p
cd282 n282 gnd 0.05p
ld283 n282 n283 125p
cd283 n283 gnd 0.05p
ld284 n283 n284 125p
cd284 n284 gnd 0.05p
ld285 n284 n285 125p
cd285 n285 gnd 0.05p
ld286 n285 n286 125p
cd286 n286 gnd 0.05p
ld287 n286 n287 125p
cd287 n287 gnd 0.05p
ld288 n287 n288 125p
cd288 n288 gnd 0.05p
ld289 n288 n289 125p
cd289 n289 gnd 0.05p
ld290 n289 n290 125p
cd290 n290 gnd 0.05p
ld291 n290 n291 125p
cd291 n291 gnd 0.05p
ld292 n291 n292 125p
cd292 n292 gnd 0.05p
ld293 n292 n293 125p
cd293 n293 gnd 0.05p
ld294 n293 n294 125p
cd294 n294 gnd 0.05p
ld295 n294 n295 125p
cd295 n295 gnd 0.05p
ld296 n295 n296 125p
cd296 n296 gnd 0.05p
ld297 n296 n297 125p
cd297 n297 gnd 0.05p
ld298 n297 n298 125p
cd298 n298 gnd 0.05p
ld299 n298 n299 125p
cd299 n299 gnd 0.05p
ld300 n299 n300 125p
cd300 n300 gnd 0.05p
ld301 n300 n301 125p
cd301 n301 gnd 0.05p
ld302 n301 n302 125p
cd302 n302 gnd 0.05p
ld303 n302 n303 125p
cd303 n303 gnd 0.05p
ld304 n303 n304 125p
cd304 n304 gnd 0.05p
ld305 n304 n305 125p
cd305 n305 gnd 0.05p
ld306 n305 n306 125p
cd306 n306 gnd 0.05p
ld307 n306 n307 125p
cd307 n307 gnd 0.05p
ld308 n307 n308 125p
cd308 n308 gnd 0.05p
ld309 n308 n309 125p
cd309 n309 gnd 0.05p
ld310 n309 n310 125p
cd310 n310 gnd 0.05p
ld311 n310 n311 125p
cd311 n311 gnd 0.05p
ld312 n311 n312 125p
cd312 n312 gnd 0.05p
ld313 n312 n313 125p
cd313 n313 gnd 0.05p
ld314 n313 n314 125p
cd314 n314 gnd 0.05p
ld315 n314 n315 125p
cd315 n315 gnd 0.05p
ld316 n315 n316 125p
cd316 n316 gnd 0.05p
ld317 n316 n317 125p
cd317 n317 gnd 0.05p
ld318 n317 n318 125p
cd318 n318 gnd 0.05p
ld319 n318 n319 125p
cd319 n319 gnd 0.05p
ld320 n319 n320 125p
cd320 n320 gnd 0.05p
ld321 n320 n321 125p
cd321 n321 gnd 0.05p
ld322 n321 n322 125p
cd322 n322 gnd 0.05p
ld323 n322 n323 125p
cd323 n323 gnd 0.05p
ld324 n323 n324 125p
cd324 n324 gnd 0.05p
ld325 n324 n325 125p
cd325 n325 gnd 0.05p
ld326 n325 n326 125p
cd326 n326 gnd 0.05p
ld327 n326 n327 125p
cd327 n327 gnd 0.05p
ld328 n327 n328 125p
cd328 n328 gnd 0.05p
ld329 n328 n329 125p
cd329 n329 gnd 0.05p
ld330 n329 n330 125p
cd330 n330 gnd 0.05p
ld331 n330 n331 125p
cd331 n331 gnd 0.05p
ld332 n331 n332 125p
cd332 n332 gnd 0.05p
ld333 n332 n333 125p
cd333 n333 gnd 0.05p
ld334 n333 n334 125p
cd334 n334 gnd 0.05p
ld335 n334 n335 125p
cd335 n335 gnd 0.05p
ld336 n335 n336 125p
cd336 n336 gnd 0.05p
ld337 n336 n337 125p
cd337 n337 gnd 0.05p
ld338 n337 n338 125p
cd338 n338 gnd 0.05p
ld339 n338 n339 125p
cd339 n339 gnd 0.05p
ld340 n339 n340 125p
cd340 n340 gnd 0.05p
ld341 n340 n341 125p
cd341 n341 gnd 0.05p
ld342 n341 n342 125p
cd342 n342 gnd 0.05p
ld343 n342 n343 125p
cd343 n343 gnd 0.05p
ld344 n343 n344 125p
cd344 n344 gnd 0.05p
ld345 n344 n345 125p
cd345 n345 gnd 0.05p
ld346 n345 n346 125p
cd346 n346 gnd 0.05p
ld347 n346 n347 125p
cd347 n347 gnd 0.05p
ld348 n347 n348 125p
cd348 n348 gnd 0.05p
ld349 n348 n349 125p
cd349 n349 gnd 0.05p
ld350 n349 n350 125p
cd350 n350 gnd 0.05p
ld351 n350 n351 125p
cd351 n351 gnd 0.05p
ld352 n351 n352 125p
cd352 n352 gnd 0.05p
ld353 n352 n353 125p
cd353 n353 gnd 0.05p
ld354 n353 n354 125p
cd354 n354 gnd 0.05p
ld355 n354 n355 125p
cd355 n355 gnd 0.05p
ld356 n355 n356 125p
cd356 n356 gnd 0.05p
ld357 n356 n357 125p
cd357 n357 gnd 0.05p
ld358 n357 n358 125p
cd358 n358 gnd 0.05p
ld359 n358 n359 125p
cd359 n359 gnd 0.05p
ld360 n359 n360 125p
cd360 n360 gnd 0.05p
ld361 n360 n361 125p
cd361 n361 gnd 0.05p
ld362 n361 n362 125p
cd362 n362 gnd 0.05p
ld363 n362 n363 125p
cd363 n363 gnd 0.05p
ld364 n363 n364 125p
cd364 n364 gnd 0.05p
ld365 n364 n365 125p
cd365 n365 gnd 0.05p
ld366 n365 n366 125p
cd366 n366 gnd 0.05p
ld367 n366 n367 125p
cd367 n367 gnd 0.05p
ld368 n367 n368 125p
cd368 n368 gnd 0.05p
ld369 n368 n369 125p
cd369 n369 gnd 0.05p
ld370 n369 n370 125p
cd370 n370 gnd 0.05p
ld371 n370 n371 125p
cd371 n371 gnd 0.05p
ld372 n371 n372 125p
cd372 n372 gnd 0.05p
ld373 n372 n373 125p
cd373 n373 gnd 0.05p
ld374 n373 n374 125p
cd374 n374 gnd 0.05p
ld375 n374 n375 125p
cd375 n375 gnd 0.05p
ld376 n375 n376 125p
cd376 n376 gnd 0.05p
ld377 n376 n377 125p
cd377 n377 gnd 0.05p
ld378 n377 n378 125p
cd378 n378 gnd 0.05p
ld379 n378 n379 125p
cd379 n379 gnd 0.05p
ld380 n379 n380 125p
cd380 n380 gnd 0.05p
ld381 n380 n381 125p
cd381 n381 gnd 0.05p
ld382 n381 n382 125p
cd382 n382 gnd 0.05p
ld383 n382 n383 125p
cd383 n383 gnd 0.05p
ld384 n383 n384 125p
cd384 n384 gnd 0.05p
ld385 n384 n385 125p
cd385 n385 gnd 0.05p
ld386 n385 n386 125p
cd386 n386 gnd 0.05p
ld387 n386 n387 125p
cd387 n387 gnd 0.05p
ld388 n387 n388 125p
cd388 n388 gnd 0.05p
ld389 n388 n389 125p
cd389 n389 gnd 0.05p
ld390 n389 n390 125p
cd390 n390 gnd 0.05p
ld391 n390 n391 125p
cd391 n391 gnd 0.05p
ld392 n391 n392 125p
cd392 n392 gnd 0.05p
ld393 n392 n393 125p
cd393 n393 gnd 0.05p
ld394 n393 n394 125p
cd394 n394 gnd 0.05p
ld395 n394 n395 125p
cd395 n395 gnd 0.05p
ld396 n395 n396 125p
cd396 n396 gnd 0.05p
ld397 n396 n397 125p
cd397 n397 gnd 0.05p
ld398 n397 n398 125p
cd398 n398 gnd 0.05p
ld399 n398 n399 125p
cd399 n399 gnd 0.05p
ld400 n399 b 125p
cd400 b gnd 0.025p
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
