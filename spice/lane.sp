* vitalsample-receiver lane, pad to 32-bit cmos bus
.include spice/cml_demux8.sp
.include spice/cmos_demux32.sp
.include spice/dfe.sp

* everything up to the cml 1:8, whose outputs b0..b7 and 1.25 GHz clock c leave at cml levels
.subckt lane_core rx_p rx_n iref pd cal_zero cal_a cal_b
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign
+ band0 band1 band2 band3 band4 band5 band6
+ vi_enable vi_gain0 vi_gain1 pump_up pump_down preset quad0 quad1 delay0 delay1 delay2 delay3 delay4
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n c_p c_n
+ vbn vcc vdd gnd

* bias
xbias iref pd vbn vcc vdd gnd bias

* pads, termination, ctle
xpad_p rx_p vcc gnd rx_pad
xpad_n rx_n vcc gnd rx_pad
xterm rx_p rx_n vcm vcc gnd rx_termination
xctle rx_p rx_n vcm cal_zero fe_p fe_n vbn vcc vdd gnd ctle
cw_fe_p fe_p gnd 20f
cw_fe_n fe_n gnd 20f

* loop-unrolled dfe with its clock buffers
xdfe fe_p fe_n rt_p rt_n trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign
+ cal_a cal_b dec_p dec_n vbn vcc vdd gnd dfe
cw_dec_p dec_p gnd 15f
cw_dec_n dec_n gnd 15f

* charge-sampling cdr
xpdconv fe_p fe_n pdd_p pdd_n vbn vcc vdd gnd pd_converter
xshift ring_i_p ring_i_n lo_p lo_n vbn vcc vdd gnd vco_level_shift
xpd pdd_p pdd_n lo_p lo_n pdo_p pdo_n vbn vdd gnd phase_detector
xvi pdo_p pdo_n vi_enable vi_gain0 vi_gain1 pump_up pump_down lf_p lf_n vbn vdd gnd vi_stage
xfilter lf_p lf_n preset vdd gnd loop_filter
xring lf_p lf_n band0 band1 band2 band3 band4 band5 band6 ring_i_p ring_i_n ring_q_p ring_q_n vbn vcc vdd gnd ring_vco
cw_pdd_p pdd_p gnd 5f
cw_pdd_n pdd_n gnd 5f
cw_lo_p lo_p gnd 10f
cw_lo_n lo_n gnd 10f
cw_lf_p lf_p gnd 10f
cw_lf_n lf_n gnd 10f
cw_ring_i_p ring_i_p gnd 20f
cw_ring_i_n ring_i_n gnd 20f
cw_ring_q_p ring_q_p gnd 15f
cw_ring_q_n ring_q_n gnd 15f

* retiming clock
xquad ring_i_p ring_i_n ring_q_p ring_q_n quad0 quad1 sel_p sel_n vbn vcc vdd gnd quadrant_select
xdelay sel_p sel_n delay0 delay1 delay2 delay3 delay4 rt_p rt_n vbn vcc vdd gnd delay_line
xbuf_div rt_p rt_n clkdiv_p clkdiv_n vbn vcc gnd clock_buffer
cw_rt_p rt_p gnd 25f
cw_rt_n rt_n gnd 25f
cw_clkdiv_p clkdiv_p gnd 10f
cw_clkdiv_n clkdiv_n gnd 10f

* cml 1:8
xdemux8 dec_p dec_n clkdiv_p clkdiv_n
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ c_p c_n vbn vcc gnd cml_demux8
.ends lane_core

.subckt lane rx_p rx_n iref pd cal_zero cal_a cal_b
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign
+ band0 band1 band2 band3 band4 band5 band6
+ vi_enable vi_gain0 vi_gain1 pump_up pump_down preset quad0 quad1 delay0 delay1 delay2 delay3 delay4
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vcc vdd gnd
xcore rx_p rx_n iref pd cal_zero cal_a cal_b
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign
+ band0 band1 band2 band3 band4 band5 band6
+ vi_enable vi_gain0 vi_gain1 pump_up pump_down preset quad0 quad1 delay0 delay1 delay2 delay3 delay4
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n c_p c_n
+ vbn vcc vdd gnd lane_core
cw_b0_p b0_p gnd 20f
cw_b0_n b0_n gnd 20f
cw_b1_p b1_p gnd 20f
cw_b1_n b1_n gnd 20f
cw_b2_p b2_p gnd 20f
cw_b2_n b2_n gnd 20f
cw_b3_p b3_p gnd 20f
cw_b3_n b3_n gnd 20f
cw_b4_p b4_p gnd 20f
cw_b4_n b4_n gnd 20f
cw_b5_p b5_p gnd 20f
cw_b5_n b5_n gnd 20f
cw_b6_p b6_p gnd 20f
cw_b6_n b6_n gnd 20f
cw_b7_p b7_p gnd 20f
cw_b7_n b7_n gnd 20f
cw_c_p c_p gnd 20f
cw_c_n c_n gnd 20f

* cmos 1:4 bank
xdemux32 b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ c_p c_n pd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vbn vcc vdd gnd cmos_demux32
.ends lane
