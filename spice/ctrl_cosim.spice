* Ligaro controller: the RTL in Icarus through d_cosim, with the kit's buffers as its input cells

.subckt ctrl clk rst_n cal_skip comp sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done vdd vss

* Input cells of rst_n, cal_skip and comp stand in for the routed controller's input buffers.
* Its clock tree takes the clk port directly, and the routed delay below counts from that port,
* so the clock has no input cell here and the bridge reads the port itself.
xin_rst_n rst_n_core rst_n vdd vss sg13g2_buf_2
xin_cal_skip cal_skip_core cal_skip vdd vss sg13g2_buf_2
xin_comp comp_core comp vdd vss sg13g2_buf_2

* Estimated loads: the clock port reaches the clock-tree root through a long wire, the input
* cells drive one gate each.
xload_clk clk vss cparasitic c=30f
xload_rst_n rst_n_core vss cparasitic c=5f
xload_cal_skip cal_skip_core vss cparasitic c=5f
xload_comp comp_core vss cparasitic c=5f

* The clock and the input cells swing rail to rail, so one threshold at half supply is enough.
ain [comp_core cal_skip_core rst_n_core clk] [comp_d cal_skip_d rst_n_d clk_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The logic has no delays of its own, so the model's output delay stands in for the routed
* controller's clock tree and clock-to-output delay. make flow writes it from the routed timing,
* one figure a supply (slow Liberty at 1.08 V, typical at 1.2 V, fast at 1.32 V), and a slow part
* at -40 C takes the hot figure. d_cosim has one delay for all outputs, so it is the latest DAC
* line at its port, and it counts from the clock edge at the clk port, as the bridge reads it.
.include $ROOT/build/flow/ctrl_delay.spice

* Bits go first to last from the top of each vector.
alogic [comp_d cal_skip_d rst_n_d clk_d]
+ [sample_d cal_reset_d comp_en_d
+ dac_p2_d dac_p3_d dac_p4_d dac_p5_d dac_p6_d dac_p7_d dac_p8_d dac_p9_d dac_p10_d dac_p11_d dac_p12_d
+ dac_n2_d dac_n3_d dac_n4_d dac_n5_d dac_n6_d dac_n7_d dac_n8_d dac_n9_d dac_n10_d dac_n11_d dac_n12_d
+ data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d cal_done_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ligaro_ctrl.vvp"] delay={ctrl_delay}

* Outputs toward the analog macro. The routed controller drives them straight from its registers,
* with no port buffer, and the delay above is taken at the port, so no output cell is simulated
* here. Each line is the bridge's output, with edges of 100 ps, about the registers' output slew at
* slow, scaled to the controller's supply so that it follows a supply ramp as a register would.
aout [sample_d cal_reset_d comp_en_d
+ dac_p2_d dac_p3_d dac_p4_d dac_p5_d dac_p6_d dac_p7_d dac_p8_d dac_p9_d dac_p10_d dac_p11_d dac_p12_d
+ dac_n2_d dac_n3_d dac_n4_d dac_n5_d dac_n6_d dac_n7_d dac_n8_d dac_n9_d dac_n10_d dac_n11_d dac_n12_d]
+ [sample_b cal_reset_b comp_en_b
+ dac_p2_b dac_p3_b dac_p4_b dac_p5_b dac_p6_b dac_p7_b dac_p8_b dac_p9_b dac_p10_b dac_p11_b dac_p12_b
+ dac_n2_b dac_n3_b dac_n4_b dac_n5_b dac_n6_b dac_n7_b dac_n8_b dac_n9_b dac_n10_b dac_n11_b dac_n12_b]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p

bout_sample sample vss v = v(sample_b) * v(vdd, vss)
bout_cal_reset cal_reset vss v = v(cal_reset_b) * v(vdd, vss)
bout_comp_en comp_en vss v = v(comp_en_b) * v(vdd, vss)
bout_dac_p2 dac_p2 vss v = v(dac_p2_b) * v(vdd, vss)
bout_dac_p3 dac_p3 vss v = v(dac_p3_b) * v(vdd, vss)
bout_dac_p4 dac_p4 vss v = v(dac_p4_b) * v(vdd, vss)
bout_dac_p5 dac_p5 vss v = v(dac_p5_b) * v(vdd, vss)
bout_dac_p6 dac_p6 vss v = v(dac_p6_b) * v(vdd, vss)
bout_dac_p7 dac_p7 vss v = v(dac_p7_b) * v(vdd, vss)
bout_dac_p8 dac_p8 vss v = v(dac_p8_b) * v(vdd, vss)
bout_dac_p9 dac_p9 vss v = v(dac_p9_b) * v(vdd, vss)
bout_dac_p10 dac_p10 vss v = v(dac_p10_b) * v(vdd, vss)
bout_dac_p11 dac_p11 vss v = v(dac_p11_b) * v(vdd, vss)
bout_dac_p12 dac_p12 vss v = v(dac_p12_b) * v(vdd, vss)
bout_dac_n2 dac_n2 vss v = v(dac_n2_b) * v(vdd, vss)
bout_dac_n3 dac_n3 vss v = v(dac_n3_b) * v(vdd, vss)
bout_dac_n4 dac_n4 vss v = v(dac_n4_b) * v(vdd, vss)
bout_dac_n5 dac_n5 vss v = v(dac_n5_b) * v(vdd, vss)
bout_dac_n6 dac_n6 vss v = v(dac_n6_b) * v(vdd, vss)
bout_dac_n7 dac_n7 vss v = v(dac_n7_b) * v(vdd, vss)
bout_dac_n8 dac_n8 vss v = v(dac_n8_b) * v(vdd, vss)
bout_dac_n9 dac_n9 vss v = v(dac_n9_b) * v(vdd, vss)
bout_dac_n10 dac_n10 vss v = v(dac_n10_b) * v(vdd, vss)
bout_dac_n11 dac_n11 vss v = v(dac_n11_b) * v(vdd, vss)
bout_dac_n12 dac_n12 vss v = v(dac_n12_b) * v(vdd, vss)

* digital results, read by the benches only
adata [data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d cal_done_d]
+ [data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done] ctrl_data
.model ctrl_data dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends ctrl
