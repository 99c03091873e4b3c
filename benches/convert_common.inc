* Whole-converter bench body, shared by convert and convert_fast; the deck sets fclk first

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ligaro_analog.spice
.include $ROOT/spice/ctrl_cosim.spice

* frame timing
.param tclk = {1/fclk}
.param frame = {16*tclk}
.param treset = {4*tclk}
.param tmove = {0.45*frame}
.param tstop = {treset + 7.6*frame}

* differential inputs, one a frame: a discarded first frame, the four line points, then both full-scale ends
.param vcm = 0.5
.param d0 = 0
.param d1 = -0.9
.param d2 = -0.3
.param d3 = 0.3
.param d4 = 0.9
.param d5 = -1.0
.param d6 = 1.0

* supplies: analog macro and controller cells on separate sources so that each can be measured
vdd vdd 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10

* clock, 100 ps edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_in 100

* reset released between clock edges, calibration skipped
vrst rst_src 0 pwl(0 0 {treset-tclk/4} 0 {treset-tclk/4+100p} {vdd})
rrst rst_src rst_n 100
vskip skip_src 0 {vdd}
rskip skip_src cal_skip 100

* inputs through 100 ohm per side; each step lands well after that frame's sampling instant
vinp inp_src 0 pwl(0 {vcm+d0/2}
+ {treset+0*frame+tmove} {vcm+d0/2} {treset+0*frame+tmove+1n} {vcm+d1/2}
+ {treset+1*frame+tmove} {vcm+d1/2} {treset+1*frame+tmove+1n} {vcm+d2/2}
+ {treset+2*frame+tmove} {vcm+d2/2} {treset+2*frame+tmove+1n} {vcm+d3/2}
+ {treset+3*frame+tmove} {vcm+d3/2} {treset+3*frame+tmove+1n} {vcm+d4/2}
+ {treset+4*frame+tmove} {vcm+d4/2} {treset+4*frame+tmove+1n} {vcm+d5/2}
+ {treset+5*frame+tmove} {vcm+d5/2} {treset+5*frame+tmove+1n} {vcm+d6/2})
vinn inn_src 0 pwl(0 {vcm-d0/2}
+ {treset+0*frame+tmove} {vcm-d0/2} {treset+0*frame+tmove+1n} {vcm-d1/2}
+ {treset+1*frame+tmove} {vcm-d1/2} {treset+1*frame+tmove+1n} {vcm-d2/2}
+ {treset+2*frame+tmove} {vcm-d2/2} {treset+2*frame+tmove+1n} {vcm-d3/2}
+ {treset+3*frame+tmove} {vcm-d3/2} {treset+3*frame+tmove+1n} {vcm-d4/2}
+ {treset+4*frame+tmove} {vcm-d4/2} {treset+4*frame+tmove+1n} {vcm-d5/2}
+ {treset+5*frame+tmove} {vcm-d5/2} {treset+5*frame+tmove+1n} {vcm-d6/2})
rinp inp_src inp 100
rinn inn_src inn 100

* analog macro and controller
xana inp inn vref clk_in clk sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ comp vdd 0 ligaro_analog
xctrl clk rst_n cal_skip comp sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid cal_done vdd_ctrl 0 ctrl

.save v(sample) v(inp) v(inn) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4)
+ v(data5) v(data6) v(data7) v(data8) v(data9) v(xana.top_p) v(xana.top_n) v(xana.comp_clk)
+ v(xana.xdac.bridge_p) v(xana.xdac.bridge_n)

* The top plates and bridge nodes float in hold, where the co-simulated controller sits at the
* operating point, so they are pinned there for the operating point alone.
.ic v(xana.top_p)=0 v(xana.top_n)=0 v(xana.xdac.bridge_p)=0.5 v(xana.xdac.bridge_n)=0.5

* reltol of 1e-3 halves the run time and moves settled top-plate voltages by about 10 uV
.option reltol=1e-3
.tran 50p {tstop} 0 250p

* figures for the control block
.csparam vdd_cs = {vdd}
.csparam vref_cs = {vref}
.csparam treset_cs = {treset}
.csparam frame_cs = {frame}
.csparam tstop_cs = {tstop}

.control
set num_threads=1
run

* bridge nodes over every conversion, full-scale ends included
meas tran bridge_p_low min v(xana.xdac.bridge_p) from=$&treset_cs to=$&tstop_cs
meas tran bridge_n_low min v(xana.xdac.bridge_n) from=$&treset_cs to=$&tstop_cs
meas tran bridge_p_high max v(xana.xdac.bridge_p) from=$&treset_cs to=$&tstop_cs
meas tran bridge_n_high max v(xana.xdac.bridge_n) from=$&treset_cs to=$&tstop_cs
let bridge_low_v = min(bridge_p_low, bridge_n_low)
let bridge_high_v = max(bridge_p_high, bridge_n_high)
let bridge_margin_v = min(bridge_low_v + 0.1, vdd_cs + 0.1 - bridge_high_v)
print bridge_low_v bridge_high_v bridge_margin_v

* records for the post script
let vin_diff = v(inp) - v(inn)
let top_diff = v(xana.top_p) - v(xana.top_n)
let sample_v = v(sample)
let comp_clk_v = v(xana.comp_clk)
let valid_v = v(valid)
set wr_vecnames
set wr_singlescale
wrdata convert.txt sample_v vin_diff valid_v data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 top_diff comp_clk_v
.endc
