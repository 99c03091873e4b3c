* Ligaro whole-circuit calibration: supply ramp, bias wait, calibration on transistors and the first codes

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ligaro_analog.spice
.include $ROOT/build/cosim/ctrl_probe.spice

.param fclk = 160e6
.param tclk = {1/fclk}
.param tramp = 1u
.param trelease = {0.9*tramp}
.param vcm = 0.5
.param din = 0.3
.param wait_cycles = 448
.param run_cycles = 2010
.param tstop = {trelease + run_cycles*tclk}

* VDD and VREF come up together; the reference is taken from the same ramp as a real one would be
vdd_src vdd_src 0 pwl(0 0 {tramp} {vdd})
rdd vdd_src vdd 0.5
vdd_ctrl_src vdd_ctrl_src 0 pwl(0 0 {tramp} {vdd})
rdd_ctrl vdd_ctrl_src vdd_ctrl 0.5
vref_src vref_src 0 pwl(0 0 {tramp} {vref})
rref vref_src vref 10

* clock from the start, 100 ps edges, level following the supply
vphase phase 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
bclk clk_src 0 v = {v(vdd_src) * v(phase)}
rclk clk_src clk_in 100

* rst_n released at 90 % of VDD, calibration not skipped
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100
rskip 0 cal_skip 100

* one DC input, +30 % of full scale
vinp inp_src 0 pwl(0 0 {tramp} {vcm+din/2})
vinn inn_src 0 pwl(0 0 {tramp} {vcm-din/2})
rinp inp_src inp 100
rinn inn_src inn 100

xana inp inn vref clk_in clk sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ comp vdd 0 ligaro_analog
xctrl clk rst_n cal_skip comp sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done vdd_ctrl 0 ctrl

.save v(vdd) v(clk) v(sample) v(cal_reset) v(comp) v(valid) v(cal_done)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
+ v(xana.xcmp.vbp) v(xana.top_p) v(xana.top_n)
.option reltol=1e-3
.tran 100p {tstop} 0 1n

.csparam tclk_cs = {tclk}
.csparam trelease_cs = {trelease}
.csparam tstop_cs = {tstop}
.csparam vdd_cs = {vdd}
.csparam wait_cycles_cs = {wait_cycles}

.control
set num_threads=1
run

* The waveforms stay in the run folder, so that a figure can be taken again without a rerun
write calibration_whole.raw

* bias settled: vbp within 5 mV of its final value for good
let t_late = tstop_cs - 100n
meas tran vbp_final avg v(xana.xcmp.vbp) from=$&t_late to=$&tstop_cs
meas tran vbp_late_max max v(xana.xcmp.vbp) from=$&t_late to=$&tstop_cs
meas tran vbp_late_min min v(xana.xcmp.vbp) from=$&t_late to=$&tstop_cs
let vbp_ripple_mv = (vbp_late_max - vbp_late_min) * 1e3
let away = abs(v(xana.xcmp.vbp) - vbp_final) gt 5m
let bias_settled = vecmax(time * away)
let bias_settle_ns = (bias_settled - trelease_cs) * 1e9

* The wait ends where sample first falls after the release, half a cycle ahead of the first shot.
let half = vdd_cs / 2
meas tran wait_end when v(sample)=$&half fall=1 from=$&trelease_cs
let wait_end_ns = (wait_end - trelease_cs) * 1e9
let wait_end_cycles = (wait_end - trelease_cs) / tclk_cs
let bias_margin_ns = wait_end_ns - bias_settle_ns

meas tran cal_done_at when v(cal_done)=$&half rise=1
let cal_done_cycles = (cal_done_at - trelease_cs) / tclk_cs

* first four codes, read 1 ns into each valid pulse
let n = 1
while n le 4
  meas tran valid_at when v(valid)=$&half rise=$&n
  let at = valid_at + 1n
  let code = 0
  let bit = 0
  while bit le 9
    meas tran level find v(data$&bit) at=$&at
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  let code_$&n = code
  let n = n + 1
end
let code_spread = max(max(code_1, code_2), max(code_3, code_4)) - min(min(code_1, code_2), min(code_3, code_4))
print vbp_final vbp_ripple_mv bias_settle_ns wait_end_ns wait_end_cycles bias_margin_ns cal_done_cycles
print code_1 code_2 code_3 code_4 code_spread
.endc
.end
