* loop-unrolled one-tap dfe slice
.subckt dfe d_p d_n clk_p clk_n trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign
+ cal_a cal_b q_p q_n vbn vcc vdd gnd

* clock buffers
Xcka clk_p clk_n cka_p cka_n vbn vcc gnd clock_buffer
Xckb clk_p clk_n ckb_p ckb_n vbn vcc gnd clock_buffer
Xckf clk_p clk_n ckf_p ckf_n vbn vcc gnd clock_buffer

* latches at +h1 and -h1
Xla d_p d_n cka_p cka_n ta_p ta_n la_p la_n vbn vcc gnd dfe_latch
Xlb d_p d_n ckb_p ckb_n tb_p tb_n lb_p lb_n vbn vcc gnd dfe_latch
Xtrima trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 ta_p ta_n vbn vcc vdd gnd trim_dac
Xtrimb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 tb_p tb_n vbn vcc vdd gnd trim_dac
Xh1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_sign ta_p ta_n tb_p tb_n vbn vcc vdd gnd h1_dac

* selection and decision
Xmux la_p la_n lb_p lb_n q_p q_n cal_a cal_b m_p m_n vbn vcc vdd gnd dfe_mux
Xff m_p m_n ckf_p ckf_n q_p q_n vbn vcc gnd decision_ff

* wire loads
Cw_d_p d_p gnd 3f
Cw_d_n d_n gnd 3f
Cw_cka_p cka_p gnd 5f
Cw_cka_n cka_n gnd 5f
Cw_ckb_p ckb_p gnd 5f
Cw_ckb_n ckb_n gnd 5f
Cw_ckf_p ckf_p gnd 5f
Cw_ckf_n ckf_n gnd 5f
Cw_ta_p ta_p gnd 4f
Cw_ta_n ta_n gnd 4f
Cw_tb_p tb_p gnd 4f
Cw_tb_n tb_n gnd 4f
Cw_la_p la_p gnd 2f
Cw_la_n la_n gnd 2f
Cw_lb_p lb_p gnd 2f
Cw_lb_n lb_n gnd 2f
Cw_m_p m_p gnd 2f
Cw_m_n m_n gnd 2f
Cw_q_p q_p gnd 3f
Cw_q_n q_n gnd 3f
.ends dfe
