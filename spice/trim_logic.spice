.subckt trim_logic vdd vss clk en bias_ok cmp_i cmp_q ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ strobe cmp_en ready supply={vdd}

* inputs from the analog side
xbias_ok_inverter bias_ok_n bias_ok vdd vss sg13g2_inv_1
xcmp_i_inverter cmp_i_n cmp_i vdd vss sg13g2_inv_1
xcmp_q_inverter cmp_q_n cmp_q vdd vss sg13g2_inv_1

* bridges and logic
ainputs [clk en bias_ok_n cmp_i_n cmp_q_n] [d_clk d_en d_bias_ok_n d_cmp_i_n d_cmp_q_n] trim_input
.model trim_input adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p

* signoff resolves $ROOT and copies the image into the run folder. ngspice itself leaves $ROOT
* unexpanded in a model string, so a plain run needs it replaced by the project root.
alogic [d_clk d_en d_bias_ok_n d_cmp_i_n d_cmp_q_n]
+ [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_strobe d_cmp_en d_ready]
+ trim_image
.model trim_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_logic.vvp"] delay=50p

aoutputs [d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_cq0 d_cq1 d_cq2 d_cq3 d_cq4 d_cq5 d_strobe d_cmp_en d_ready]
+ [a_ci0 a_ci1 a_ci2 a_ci3 a_ci4 a_ci5 a_cq0 a_cq1 a_cq2 a_cq3 a_cq4 a_cq5 a_strobe a_cmp_en a_ready]
+ trim_output
.model trim_output dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=50p t_fall=50p

* output buffers
xci0_buffer ci0 a_ci0 vdd vss sg13g2_buf_1
xci1_buffer ci1 a_ci1 vdd vss sg13g2_buf_1
xci2_buffer ci2 a_ci2 vdd vss sg13g2_buf_1
xci3_buffer ci3 a_ci3 vdd vss sg13g2_buf_1
xci4_buffer ci4 a_ci4 vdd vss sg13g2_buf_1
xci5_buffer ci5 a_ci5 vdd vss sg13g2_buf_1
xcq0_buffer cq0 a_cq0 vdd vss sg13g2_buf_1
xcq1_buffer cq1 a_cq1 vdd vss sg13g2_buf_1
xcq2_buffer cq2 a_cq2 vdd vss sg13g2_buf_1
xcq3_buffer cq3 a_cq3 vdd vss sg13g2_buf_1
xcq4_buffer cq4 a_cq4 vdd vss sg13g2_buf_1
xcq5_buffer cq5 a_cq5 vdd vss sg13g2_buf_1
xstrobe_buffer strobe a_strobe vdd vss sg13g2_buf_1
xcmp_en_buffer cmp_en a_cmp_en vdd vss sg13g2_buf_1
xready_buffer ready a_ready vdd vss sg13g2_buf_1

.ends
