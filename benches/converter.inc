* Whole converter on its supplies, clock, reset and input resistors, for convert and power; the deck sets fclk first

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ligaro_analog.spice
.include $ROOT/spice/ctrl_cosim.spice

* frame timing
.param tclk = {1/fclk}
.param frame = {16*tclk}
.param treset = {4*tclk}
.param tmove = {0.45*frame}
.param vcm = 0.5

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

* inputs through 100 ohm per side, from inp_src and inn_src that the deck drives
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

* The top plates and bridge nodes float in hold, where the co-simulated controller sits at the
* operating point, so they are pinned there for the operating point alone.
.ic v(xana.top_p)=0 v(xana.top_n)=0 v(xana.xdac.bridge_p)=0.5 v(xana.xdac.bridge_n)=0.5

* reltol of 1e-3 halves the run time and moves settled top-plate voltages by about 10 uV
.option reltol=1e-3

.csparam vdd_cs = {vdd}
.csparam vref_cs = {vref}
.csparam tclk_cs = {tclk}
.csparam treset_cs = {treset}
.csparam frame_cs = {frame}
