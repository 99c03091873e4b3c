* Ligaro calibration shots: C7 and then C2 measured on transistors by the controller, three shot pairs each

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ligaro_analog.spice
.include $ROOT/build/cosim/ctrl_shots.spice

.param fclk = 160e6
.param tclk = {1/fclk}
.param treset = {4*tclk}
.param vcm = 0.5
.param din = 0.3
.param run_cycles = 140
.param tstop = {treset + run_cycles*tclk}

* supplies on from the operating point, so the bias is up when the shots start
vdd vdd 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10

* clock, 100 ps edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_in 100

* reset released between clock edges, calibration not skipped
vrst rst_src 0 pwl(0 0 {treset-tclk/4} 0 {treset-tclk/4+100p} {vdd})
rrst rst_src rst_n 100
rskip 0 cal_skip 100

* a live input at +30 % of full scale, which the open sampler must keep out of the shots
vinp inp_src 0 {vcm+din/2}
vinn inn_src 0 {vcm-din/2}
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

* The top plates and bridge nodes float in hold, where the co-simulated controller sits at the
* operating point, so they are pinned there for the operating point alone.
.ic v(xana.top_p)=0 v(xana.top_n)=0 v(xana.xdac.bridge_p)=0.5 v(xana.xdac.bridge_n)=0.5

.save v(clk) v(sample) v(cal_reset) v(comp) v(xana.top_p) v(xana.top_n)
.option reltol=1e-3
.tran 50p {tstop} 0 250p

.control
set num_threads=1
run
.endc
.end
