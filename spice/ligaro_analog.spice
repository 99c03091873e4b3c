* Ligaro analog macro: samplers, DAC with drivers, reference generator, comparator, clock buffer

.subckt ligaro_analog inp inn vref clk_in clk sample cal_reset comp_en
+ dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12
+ comp vdd vss

* clock
xclk clk_in comp_en clk comp_clk vdd vss clkbuf

* bootstrapped samplers, one per side
xbsp inp sample top_rst_p hold_p bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 vdd vss bootstrap
xbsn inn sample top_rst_n hold_n bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 vdd vss bootstrap

* bottom-plate drivers, one per switched capacitor, sized with its switches
xdrv_p2 dac_p2 hold_p gp_p2 gn_p2 vdd vss bpdrv_large
xdrv_p3 dac_p3 hold_p gp_p3 gn_p3 vdd vss bpdrv_large
xdrv_p4 dac_p4 hold_p gp_p4 gn_p4 vdd vss bpdrv
xdrv_p5 dac_p5 hold_p gp_p5 gn_p5 vdd vss bpdrv
xdrv_p6 dac_p6 hold_p gp_p6 gn_p6 vdd vss bpdrv_small
xdrv_p7 dac_p7 hold_p gp_p7 gn_p7 vdd vss bpdrv_small
xdrv_p8 dac_p8 hold_p gp_p8 gn_p8 vdd vss bpdrv_large
xdrv_p9 dac_p9 hold_p gp_p9 gn_p9 vdd vss bpdrv
xdrv_p10 dac_p10 hold_p gp_p10 gn_p10 vdd vss bpdrv
xdrv_p11 dac_p11 hold_p gp_p11 gn_p11 vdd vss bpdrv_small
xdrv_p12 dac_p12 hold_p gp_p12 gn_p12 vdd vss bpdrv_small
xdrv_n2 dac_n2 hold_n gp_n2 gn_n2 vdd vss bpdrv_large
xdrv_n3 dac_n3 hold_n gp_n3 gn_n3 vdd vss bpdrv_large
xdrv_n4 dac_n4 hold_n gp_n4 gn_n4 vdd vss bpdrv
xdrv_n5 dac_n5 hold_n gp_n5 gn_n5 vdd vss bpdrv
xdrv_n6 dac_n6 hold_n gp_n6 gn_n6 vdd vss bpdrv_small
xdrv_n7 dac_n7 hold_n gp_n7 gn_n7 vdd vss bpdrv_small
xdrv_n8 dac_n8 hold_n gp_n8 gn_n8 vdd vss bpdrv_large
xdrv_n9 dac_n9 hold_n gp_n9 gn_n9 vdd vss bpdrv
xdrv_n10 dac_n10 hold_n gp_n10 gn_n10 vdd vss bpdrv
xdrv_n11 dac_n11 hold_n gp_n11 gn_n11 vdd vss bpdrv_small
xdrv_n12 dac_n12 hold_n gp_n12 gn_n12 vdd vss bpdrv_small

* capacitive DAC, both sides
xdac top_p top_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12
+ gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12
+ gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12
+ gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12
+ top_rst_p top_rst_n cal_reset vmid vcal vref vdd vss cdac

* vmid and vcal
xref vref vmid vcal vss refgen

* comparator on the top plates
xcmp top_p top_n comp_clk comp compb vdd vss comparator

* VREF decap, 6 x 1.84 pF: the hold transition draws up to 1 pC and must settle to 0.1 LSB in 0.7 ns
XCref1 vref vss cap_cmim w=35u l=35u
XCref2 vref vss cap_cmim w=35u l=35u
XCref3 vref vss cap_cmim w=35u l=35u
XCref4 vref vss cap_cmim w=35u l=35u
XCref5 vref vss cap_cmim w=35u l=35u
XCref6 vref vss cap_cmim w=35u l=35u

* wire loads: control lines that run along the driver row and the clock to the comparator
XCw_hold_p hold_p vss cparasitic C=20f
XCw_hold_n hold_n vss cparasitic C=20f
XCw_sample sample vss cparasitic C=15f
XCw_comp_clk comp_clk vss cparasitic C=10f
XCw_comp comp vss cparasitic C=10f
XCw_vref vref vss cparasitic C=30f

.ends ligaro_analog
