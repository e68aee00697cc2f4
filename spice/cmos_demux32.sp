.subckt cmos_demux32 b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n c_p c_n pd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vbn vcc vdd gnd

* data converters
xconv0 b0_p b0_n pd dc0 vbn vcc vdd gnd cml_to_cmos
xconv1 b1_p b1_n pd dc1 vbn vcc vdd gnd cml_to_cmos
xconv2 b2_p b2_n pd dc2 vbn vcc vdd gnd cml_to_cmos
xconv3 b3_p b3_n pd dc3 vbn vcc vdd gnd cml_to_cmos
xconv4 b4_p b4_n pd dc4 vbn vcc vdd gnd cml_to_cmos
xconv5 b5_p b5_n pd dc5 vbn vcc vdd gnd cml_to_cmos
xconv6 b6_p b6_n pd dc6 vbn vcc vdd gnd cml_to_cmos
xconv7 b7_p b7_n pd dc7 vbn vcc vdd gnd cml_to_cmos

* clk rises with each change of the converted bits, and the divider's own delay puts the
* closing of every capture window near the middle of a bit
xconvc c_p c_n pd clk vbn vcc vdd gnd cml_to_cmos

* one divider opens the capture windows of all eight 1:4 cells
xdiv4 clk pd clk4 gray0 gray1 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ vdd gnd cmos_div4

* one 1:4 per stream, qj of stream k is bus 8j+k, so bus n is the nth received bit of the word
xdm4_0 dc0 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus0 bus8 bus16 bus24 vdd gnd cmos_demux4
xdm4_1 dc1 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus1 bus9 bus17 bus25 vdd gnd cmos_demux4
xdm4_2 dc2 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus2 bus10 bus18 bus26 vdd gnd cmos_demux4
xdm4_3 dc3 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus3 bus11 bus19 bus27 vdd gnd cmos_demux4
xdm4_4 dc4 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus4 bus12 bus20 bus28 vdd gnd cmos_demux4
xdm4_5 dc5 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus5 bus13 bus21 bus29 vdd gnd cmos_demux4
xdm4_6 dc6 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus6 bus14 bus22 bus30 vdd gnd cmos_demux4
xdm4_7 dc7 window0 window0_n window1 window1_n window2 window2_n window3 window3_n
+ bus7 bus15 bus23 bus31 vdd gnd cmos_demux4

* wire loads
cw_b0_p b0_p gnd 10f
cw_b0_n b0_n gnd 10f
cw_b1_p b1_p gnd 10f
cw_b1_n b1_n gnd 10f
cw_b2_p b2_p gnd 10f
cw_b2_n b2_n gnd 10f
cw_b3_p b3_p gnd 10f
cw_b3_n b3_n gnd 10f
cw_b4_p b4_p gnd 10f
cw_b4_n b4_n gnd 10f
cw_b5_p b5_p gnd 10f
cw_b5_n b5_n gnd 10f
cw_b6_p b6_p gnd 10f
cw_b6_n b6_n gnd 10f
cw_b7_p b7_p gnd 10f
cw_b7_n b7_n gnd 10f
cw_dc0 dc0 gnd 5f
cw_dc1 dc1 gnd 5f
cw_dc2 dc2 gnd 5f
cw_dc3 dc3 gnd 5f
cw_dc4 dc4 gnd 5f
cw_dc5 dc5 gnd 5f
cw_dc6 dc6 gnd 5f
cw_dc7 dc7 gnd 5f
cw_c_p c_p gnd 10f
cw_c_n c_n gnd 10f
cw_clk clk gnd 5f
* window lines run past all eight 1:4 cells, about 120 um each
cw_window0 window0 gnd 12f
cw_window0_n window0_n gnd 12f
cw_window1 window1 gnd 12f
cw_window1_n window1_n gnd 12f
cw_window2 window2 gnd 12f
cw_window2_n window2_n gnd 12f
cw_window3 window3 gnd 12f
cw_window3_n window3_n gnd 12f
cw_clk4 clk4 gnd 30f
cw_gray0 gray0 gnd 10f
cw_gray1 gray1 gnd 10f
cw_bus0 bus0 gnd 5f
cw_bus1 bus1 gnd 5f
cw_bus2 bus2 gnd 5f
cw_bus3 bus3 gnd 5f
cw_bus4 bus4 gnd 5f
cw_bus5 bus5 gnd 5f
cw_bus6 bus6 gnd 5f
cw_bus7 bus7 gnd 5f
cw_bus8 bus8 gnd 5f
cw_bus9 bus9 gnd 5f
cw_bus10 bus10 gnd 5f
cw_bus11 bus11 gnd 5f
cw_bus12 bus12 gnd 5f
cw_bus13 bus13 gnd 5f
cw_bus14 bus14 gnd 5f
cw_bus15 bus15 gnd 5f
cw_bus16 bus16 gnd 5f
cw_bus17 bus17 gnd 5f
cw_bus18 bus18 gnd 5f
cw_bus19 bus19 gnd 5f
cw_bus20 bus20 gnd 5f
cw_bus21 bus21 gnd 5f
cw_bus22 bus22 gnd 5f
cw_bus23 bus23 gnd 5f
cw_bus24 bus24 gnd 5f
cw_bus25 bus25 gnd 5f
cw_bus26 bus26 gnd 5f
cw_bus27 bus27 gnd 5f
cw_bus28 bus28 gnd 5f
cw_bus29 bus29 gnd 5f
cw_bus30 bus30 gnd 5f
cw_bus31 bus31 gnd 5f
.ends cmos_demux32
