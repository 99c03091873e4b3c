* Whole-converter bench body, shared by convert and convert_fast; the deck sets fclk first

.include $ROOT/benches/converter.inc
.param tstop = {treset + 7.6*frame}

* differential inputs, one a frame: a discarded first frame, the four line points, then both full-scale ends
.param d0 = 0
.param d1 = -0.9
.param d2 = -0.3
.param d3 = 0.3
.param d4 = 0.9
.param d5 = -1.0
.param d6 = 1.0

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
.save v(sample) v(inp) v(inn) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4)
+ v(data5) v(data6) v(data7) v(data8) v(data9) v(xana.top_p) v(xana.top_n) v(xana.comp_clk)
+ v(xana.xdac.bridge_p) v(xana.xdac.bridge_n) v(clk)
+ v(dac_p2) v(dac_p3) v(dac_p4) v(dac_p5) v(dac_p6) v(dac_p7) v(dac_p8) v(dac_p9) v(dac_p10) v(dac_p11) v(dac_p12)
+ v(dac_n2) v(dac_n3) v(dac_n4) v(dac_n5) v(dac_n6) v(dac_n7) v(dac_n8) v(dac_n9) v(dac_n10) v(dac_n11) v(dac_n12)
+ v(xana.gn_p2) v(xana.gn_p3) v(xana.gn_p4) v(xana.gn_p5) v(xana.gn_p6) v(xana.gn_p7) v(xana.gn_p8)
+ v(xana.gn_p9) v(xana.gn_p10) v(xana.gn_p11) v(xana.gn_p12)
+ v(xana.gn_n2) v(xana.gn_n3) v(xana.gn_n4) v(xana.gn_n5) v(xana.gn_n6) v(xana.gn_n7) v(xana.gn_n8)
+ v(xana.gn_n9) v(xana.gn_n10) v(xana.gn_n11) v(xana.gn_n12)

.tran 50p {tstop} 0 250p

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

* DAC lines at the driver inputs and at the NMOS switch gates, against the controller's clock
let clk_v = v(clk)
let k = 2
while k le 12
  let ctrl_p$&k = v(dac_p$&k)
  let ctrl_n$&k = v(dac_n$&k)
  let gate_p$&k = v(xana.gn_p$&k)
  let gate_n$&k = v(xana.gn_n$&k)
  let k = k + 1
end
wrdata launch.txt clk_v ctrl_p2 ctrl_p3 ctrl_p4 ctrl_p5 ctrl_p6 ctrl_p7 ctrl_p8 ctrl_p9 ctrl_p10 ctrl_p11 ctrl_p12
+ ctrl_n2 ctrl_n3 ctrl_n4 ctrl_n5 ctrl_n6 ctrl_n7 ctrl_n8 ctrl_n9 ctrl_n10 ctrl_n11 ctrl_n12
+ gate_p2 gate_p3 gate_p4 gate_p5 gate_p6 gate_p7 gate_p8 gate_p9 gate_p10 gate_p11 gate_p12
+ gate_n2 gate_n3 gate_n4 gate_n5 gate_n6 gate_n7 gate_n8 gate_n9 gate_n10 gate_n11 gate_n12
.endc
