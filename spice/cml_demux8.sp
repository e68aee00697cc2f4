.subckt cml_demux8 d_p d_n clk_p clk_n b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n
+ b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n c_p c_n vbn vcc gnd

* dividers, each stage clocked by the i phase of the one before
xdiv1 clk_p clk_n c5_p c5_n q5_p q5_n vbn vcc gnd cml_div2
xdiv2 c5_p c5_n c25_p c25_n q25_p q25_n vbn vcc gnd cml_div2
xdiv3 c25_p c25_n c_p c_n q12_p q12_n vbn vcc gnd cml_div2

* first stage, 10 Gb/s in
xdm1 d_p d_n c5_p c5_n s1e_p s1e_n s1o_p s1o_n vbn vcc gnd cml_demux2

* second stage, 5 Gb/s in
xdm2e s1e_p s1e_n c25_p c25_n s2ee_p s2ee_n s2eo_p s2eo_n vbn vcc gnd cml_demux2
xdm2o s1o_p s1o_n c25_p c25_n s2oe_p s2oe_n s2oo_p s2oo_n vbn vcc gnd cml_demux2

* third stage, 2.5 Gb/s in
* bk carries bit k of each group of eight received bits, b0 first
xdm3ee s2ee_p s2ee_n c_p c_n b7_p b7_n b3_p b3_n vbn vcc gnd cml_demux2
xdm3eo s2eo_p s2eo_n c_p c_n b5_p b5_n b1_p b1_n vbn vcc gnd cml_demux2
xdm3oe s2oe_p s2oe_n c_p c_n b6_p b6_n b2_p b2_n vbn vcc gnd cml_demux2
xdm3oo s2oo_p s2oo_n c_p c_n b4_p b4_n b0_p b0_n vbn vcc gnd cml_demux2

* wire loads
cw_c5_p c5_p gnd 4f
cw_c5_n c5_n gnd 4f
cw_q5_p q5_p gnd 2f
cw_q5_n q5_n gnd 2f
cw_c25_p c25_p gnd 6f
cw_c25_n c25_n gnd 6f
cw_q25_p q25_p gnd 2f
cw_q25_n q25_n gnd 2f
cw_q12_p q12_p gnd 2f
cw_q12_n q12_n gnd 2f
cw_s1e_p s1e_p gnd 4f
cw_s1e_n s1e_n gnd 4f
cw_s1o_p s1o_p gnd 4f
cw_s1o_n s1o_n gnd 4f
cw_s2ee_p s2ee_p gnd 4f
cw_s2ee_n s2ee_n gnd 4f
cw_s2eo_p s2eo_p gnd 4f
cw_s2eo_n s2eo_n gnd 4f
cw_s2oe_p s2oe_p gnd 4f
cw_s2oe_n s2oe_n gnd 4f
cw_s2oo_p s2oo_p gnd 4f
cw_s2oo_n s2oo_n gnd 4f
.ends cml_demux8
