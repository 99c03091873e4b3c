* Ligaro controller: the RTL in Icarus through d_cosim, with the kit's buffers as its pin cells

.subckt ctrl clk rst_n cal_skip comp sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done vdd vss

* input cells
xin_clk clk_core clk vdd vss sg13g2_buf_2
xin_rst_n rst_n_core rst_n vdd vss sg13g2_buf_2
xin_cal_skip cal_skip_core cal_skip vdd vss sg13g2_buf_2
xin_comp comp_core comp vdd vss sg13g2_buf_2

* Estimated loads behind the input cells: the clock net reaches the clock-tree root through a
* long wire, the others one gate each.
xload_clk clk_core vss cparasitic c=30f
xload_rst_n rst_n_core vss cparasitic c=5f
xload_cal_skip cal_skip_core vss cparasitic c=5f
xload_comp comp_core vss cparasitic c=5f

* The input cells swing rail to rail, so one threshold at half supply is enough.
ain [comp_core cal_skip_core rst_n_core clk_core] [comp_d cal_skip_d rst_n_d clk_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The logic has no delays of its own, so the model's output delay stands in for the routed
* controller's clock tree and clock-to-output delay. make flow writes it from the routed timing,
* one figure a supply (slow Liberty at 1.08 V, typical at 1.2 V, fast at 1.32 V), and a slow part
* at -40 C takes the hot figure. d_cosim has one delay for all outputs, so it is the latest DAC
* line at its port. The routed controller has no output buffers, so the output cells below, on
* transistors, add one buffer delay that it does not have. Nor has it the clock's input cell,
* because its tree takes the port directly, so the outputs here come about two buffer delays late.
.include $ROOT/build/flow/ctrl_delay.spice

* Bits go first to last from the top of each vector.
alogic [comp_d cal_skip_d rst_n_d clk_d]
+ [sample_d cal_reset_d comp_en_d
+ dac_p2_d dac_p3_d dac_p4_d dac_p5_d dac_p6_d dac_p7_d dac_p8_d dac_p9_d dac_p10_d dac_p11_d dac_p12_d
+ dac_n2_d dac_n3_d dac_n4_d dac_n5_d dac_n6_d dac_n7_d dac_n8_d dac_n9_d dac_n10_d dac_n11_d dac_n12_d
+ data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d cal_done_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ligaro_ctrl.vvp"] delay={ctrl_delay}

* outputs toward the analog macro, through output cells
aout [sample_d cal_reset_d comp_en_d
+ dac_p2_d dac_p3_d dac_p4_d dac_p5_d dac_p6_d dac_p7_d dac_p8_d dac_p9_d dac_p10_d dac_p11_d dac_p12_d
+ dac_n2_d dac_n3_d dac_n4_d dac_n5_d dac_n6_d dac_n7_d dac_n8_d dac_n9_d dac_n10_d dac_n11_d dac_n12_d]
+ [sample_core cal_reset_core comp_en_core
+ dac_p2_core dac_p3_core dac_p4_core dac_p5_core dac_p6_core dac_p7_core dac_p8_core dac_p9_core dac_p10_core dac_p11_core dac_p12_core
+ dac_n2_core dac_n3_core dac_n4_core dac_n5_core dac_n6_core dac_n7_core dac_n8_core dac_n9_core dac_n10_core dac_n11_core dac_n12_core]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xout_sample sample sample_core vdd vss sg13g2_buf_2
xout_cal_reset cal_reset cal_reset_core vdd vss sg13g2_buf_2
xout_comp_en comp_en comp_en_core vdd vss sg13g2_buf_2
xout_dac_p2 dac_p2 dac_p2_core vdd vss sg13g2_buf_2
xout_dac_p3 dac_p3 dac_p3_core vdd vss sg13g2_buf_2
xout_dac_p4 dac_p4 dac_p4_core vdd vss sg13g2_buf_2
xout_dac_p5 dac_p5 dac_p5_core vdd vss sg13g2_buf_2
xout_dac_p6 dac_p6 dac_p6_core vdd vss sg13g2_buf_2
xout_dac_p7 dac_p7 dac_p7_core vdd vss sg13g2_buf_2
xout_dac_p8 dac_p8 dac_p8_core vdd vss sg13g2_buf_2
xout_dac_p9 dac_p9 dac_p9_core vdd vss sg13g2_buf_2
xout_dac_p10 dac_p10 dac_p10_core vdd vss sg13g2_buf_2
xout_dac_p11 dac_p11 dac_p11_core vdd vss sg13g2_buf_2
xout_dac_p12 dac_p12 dac_p12_core vdd vss sg13g2_buf_2
xout_dac_n2 dac_n2 dac_n2_core vdd vss sg13g2_buf_2
xout_dac_n3 dac_n3 dac_n3_core vdd vss sg13g2_buf_2
xout_dac_n4 dac_n4 dac_n4_core vdd vss sg13g2_buf_2
xout_dac_n5 dac_n5 dac_n5_core vdd vss sg13g2_buf_2
xout_dac_n6 dac_n6 dac_n6_core vdd vss sg13g2_buf_2
xout_dac_n7 dac_n7 dac_n7_core vdd vss sg13g2_buf_2
xout_dac_n8 dac_n8 dac_n8_core vdd vss sg13g2_buf_2
xout_dac_n9 dac_n9 dac_n9_core vdd vss sg13g2_buf_2
xout_dac_n10 dac_n10 dac_n10_core vdd vss sg13g2_buf_2
xout_dac_n11 dac_n11 dac_n11_core vdd vss sg13g2_buf_2
xout_dac_n12 dac_n12 dac_n12_core vdd vss sg13g2_buf_2

* digital results, read by the benches only
adata [data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d cal_done_d]
+ [data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done] ctrl_data
.model ctrl_data dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends ctrl
