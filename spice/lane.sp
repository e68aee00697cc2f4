* vitalsample-receiver lane, pad to 32-bit cmos bus
.include spice/cml_demux8.sp
.include spice/cmos_demux32.sp

.subckt lane rx_p rx_n iref pd cal_zero cal_a cal_b
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5
+ band0 band1 band2 band3 band4 band5 band6
+ vi_enable vi_gain0 vi_gain1 preset quad0 quad1 delay0 delay1 delay2 delay3 delay4
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vcc vdd gnd

* bias
xbias iref pd vbn vcc vdd gnd bias

* pads, termination, ctle
xpad_p rx_p vcc gnd rx_pad
xpad_n rx_n vcc gnd rx_pad
xterm rx_p rx_n vcm vcc gnd rx_termination
xctle rx_p rx_n vcm cal_zero fe_p fe_n vbn vcc vdd gnd ctle
cw_fe_p fe_p gnd 20f
cw_fe_n fe_n gnd 20f

* offset trim and h1 at the master loads
xtrim_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 thra_p thra_n vbn vcc vdd gnd trim_dac
xtrim_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 thrb_p thrb_n vbn vcc vdd gnd trim_dac
xh1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 thra_p thra_n thrb_p thrb_n vbn vcc vdd gnd h1_dac
cw_thra_p thra_p gnd 8f
cw_thra_n thra_n gnd 8f
cw_thrb_p thrb_p gnd 8f
cw_thrb_n thrb_n gnd 8f

* loop-unrolled dfe
xlatch_a fe_p fe_n clka_p clka_n thra_p thra_n qa_p qa_n vbn vcc gnd dfe_latch
xlatch_b fe_p fe_n clkb_p clkb_n thrb_p thrb_n qb_p qb_n vbn vcc gnd dfe_latch
xmux qa_p qa_n qb_p qb_n dec_p dec_n cal_a cal_b mux_p mux_n vbn vcc vdd gnd dfe_mux
xdecision mux_p mux_n clkd_p clkd_n dec_p dec_n vbn vcc gnd decision_ff
cw_qa_p qa_p gnd 10f
cw_qa_n qa_n gnd 10f
cw_qb_p qb_p gnd 10f
cw_qb_n qb_n gnd 10f
cw_mux_p mux_p gnd 5f
cw_mux_n mux_n gnd 5f
cw_dec_p dec_p gnd 15f
cw_dec_n dec_n gnd 15f

* charge-sampling cdr
xpdconv fe_p fe_n pdd_p pdd_n vbn vcc vdd gnd pd_converter
xshift ring_i_p ring_i_n lo_p lo_n vbn vcc vdd gnd vco_level_shift
xpd pdd_p pdd_n lo_p lo_n pdo_p pdo_n vbn vdd gnd phase_detector
xvi pdo_p pdo_n vi_enable vi_gain0 vi_gain1 lf_p lf_n vbn vdd gnd vi_stage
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
xbuf_a rt_p rt_n clka_p clka_n vbn vcc gnd clock_buffer
xbuf_b rt_p rt_n clkb_p clkb_n vbn vcc gnd clock_buffer
xbuf_d rt_p rt_n clkd_p clkd_n vbn vcc gnd clock_buffer
xbuf_div rt_p rt_n clkdiv_p clkdiv_n vbn vcc gnd clock_buffer
cw_rt_p rt_p gnd 25f
cw_rt_n rt_n gnd 25f
cw_clka_p clka_p gnd 10f
cw_clka_n clka_n gnd 10f
cw_clkb_p clkb_p gnd 10f
cw_clkb_n clkb_n gnd 10f
cw_clkd_p clkd_p gnd 10f
cw_clkd_n clkd_n gnd 10f
cw_clkdiv_p clkdiv_p gnd 10f
cw_clkdiv_n clkdiv_n gnd 10f

* deserializer
xdemux8 dec_p dec_n clkdiv_p clkdiv_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ clk8_p clk8_n vbn vcc gnd cml_demux8
xdemux32 d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ clk8_p clk8_n pd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vbn vcc vdd gnd cmos_demux32
.ends lane
