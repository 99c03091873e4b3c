v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -480 100 -480 {}
L 4 -100 480 100 480 {}
L 4 -100 -480 -100 480 {}
L 4 100 -480 100 480 {}
B 5 117.5 -462.5 122.5 -457.5 {name=top_p dir=inout}
B 5 117.5 -442.5 122.5 -437.5 {name=top_n dir=inout}
B 5 117.5 -422.5 122.5 -417.5 {name=bp_p2 dir=inout}
B 5 117.5 -402.5 122.5 -397.5 {name=bp_p3 dir=inout}
B 5 117.5 -382.5 122.5 -377.5 {name=bp_p4 dir=inout}
B 5 117.5 -362.5 122.5 -357.5 {name=bp_p5 dir=inout}
B 5 117.5 -342.5 122.5 -337.5 {name=bp_p6 dir=inout}
B 5 117.5 -322.5 122.5 -317.5 {name=bp_p7 dir=inout}
B 5 117.5 -302.5 122.5 -297.5 {name=bp_p8 dir=inout}
B 5 117.5 -282.5 122.5 -277.5 {name=bp_p9 dir=inout}
B 5 117.5 -262.5 122.5 -257.5 {name=bp_p10 dir=inout}
B 5 117.5 -242.5 122.5 -237.5 {name=bp_p11 dir=inout}
B 5 117.5 -222.5 122.5 -217.5 {name=bp_p12 dir=inout}
B 5 117.5 -202.5 122.5 -197.5 {name=bp_n2 dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=bp_n3 dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=bp_n4 dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=bp_n5 dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=bp_n6 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=bp_n7 dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=bp_n8 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=bp_n9 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=bp_n10 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=bp_n11 dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=bp_n12 dir=inout}
B 5 -122.5 -462.5 -117.5 -457.5 {name=gp_p2 dir=in}
B 5 -122.5 -442.5 -117.5 -437.5 {name=gp_p3 dir=in}
B 5 -122.5 -422.5 -117.5 -417.5 {name=gp_p4 dir=in}
B 5 -122.5 -402.5 -117.5 -397.5 {name=gp_p5 dir=in}
B 5 -122.5 -382.5 -117.5 -377.5 {name=gp_p6 dir=in}
B 5 -122.5 -362.5 -117.5 -357.5 {name=gp_p7 dir=in}
B 5 -122.5 -342.5 -117.5 -337.5 {name=gp_p8 dir=in}
B 5 -122.5 -322.5 -117.5 -317.5 {name=gp_p9 dir=in}
B 5 -122.5 -302.5 -117.5 -297.5 {name=gp_p10 dir=in}
B 5 -122.5 -282.5 -117.5 -277.5 {name=gp_p11 dir=in}
B 5 -122.5 -262.5 -117.5 -257.5 {name=gp_p12 dir=in}
B 5 -122.5 -242.5 -117.5 -237.5 {name=gn_p2 dir=in}
B 5 -122.5 -222.5 -117.5 -217.5 {name=gn_p3 dir=in}
B 5 -122.5 -202.5 -117.5 -197.5 {name=gn_p4 dir=in}
B 5 -122.5 -182.5 -117.5 -177.5 {name=gn_p5 dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=gn_p6 dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=gn_p7 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=gn_p8 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gn_p9 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=gn_p10 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=gn_p11 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=gn_p12 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gp_n2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=gp_n3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=gp_n4 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=gp_n5 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=gp_n6 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=gp_n7 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=gp_n8 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=gp_n9 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=gp_n10 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=gp_n11 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=gp_n12 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=gn_n2 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=gn_n3 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=gn_n4 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=gn_n5 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=gn_n6 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=gn_n7 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=gn_n8 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=gn_n9 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=gn_n10 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=gn_n11 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=gn_n12 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=top_rst_p dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=top_rst_n dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=cal_reset dir=in}
B 5 117.5 17.5 122.5 22.5 {name=vmid dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vcal dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vref dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
L 4 100 -460 120 -460 {}
T {top_p} 95 -466 0 1 0.15 0.15 {}
L 4 100 -440 120 -440 {}
T {top_n} 95 -446 0 1 0.15 0.15 {}
L 4 100 -420 120 -420 {}
T {bp_p2} 95 -426 0 1 0.15 0.15 {}
L 4 100 -400 120 -400 {}
T {bp_p3} 95 -406 0 1 0.15 0.15 {}
L 4 100 -380 120 -380 {}
T {bp_p4} 95 -386 0 1 0.15 0.15 {}
L 4 100 -360 120 -360 {}
T {bp_p5} 95 -366 0 1 0.15 0.15 {}
L 4 100 -340 120 -340 {}
T {bp_p6} 95 -346 0 1 0.15 0.15 {}
L 4 100 -320 120 -320 {}
T {bp_p7} 95 -326 0 1 0.15 0.15 {}
L 4 100 -300 120 -300 {}
T {bp_p8} 95 -306 0 1 0.15 0.15 {}
L 4 100 -280 120 -280 {}
T {bp_p9} 95 -286 0 1 0.15 0.15 {}
L 4 100 -260 120 -260 {}
T {bp_p10} 95 -266 0 1 0.15 0.15 {}
L 4 100 -240 120 -240 {}
T {bp_p11} 95 -246 0 1 0.15 0.15 {}
L 4 100 -220 120 -220 {}
T {bp_p12} 95 -226 0 1 0.15 0.15 {}
L 4 100 -200 120 -200 {}
T {bp_n2} 95 -206 0 1 0.15 0.15 {}
L 4 100 -180 120 -180 {}
T {bp_n3} 95 -186 0 1 0.15 0.15 {}
L 4 100 -160 120 -160 {}
T {bp_n4} 95 -166 0 1 0.15 0.15 {}
L 4 100 -140 120 -140 {}
T {bp_n5} 95 -146 0 1 0.15 0.15 {}
L 4 100 -120 120 -120 {}
T {bp_n6} 95 -126 0 1 0.15 0.15 {}
L 4 100 -100 120 -100 {}
T {bp_n7} 95 -106 0 1 0.15 0.15 {}
L 4 100 -80 120 -80 {}
T {bp_n8} 95 -86 0 1 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {bp_n9} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {bp_n10} 95 -46 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {bp_n11} 95 -26 0 1 0.15 0.15 {}
L 4 100 0 120 0 {}
T {bp_n12} 95 -6 0 1 0.15 0.15 {}
L 4 -120 -460 -100 -460 {}
T {gp_p2} -95 -466 0 0 0.15 0.15 {}
L 4 -120 -440 -100 -440 {}
T {gp_p3} -95 -446 0 0 0.15 0.15 {}
L 4 -120 -420 -100 -420 {}
T {gp_p4} -95 -426 0 0 0.15 0.15 {}
L 4 -120 -400 -100 -400 {}
T {gp_p5} -95 -406 0 0 0.15 0.15 {}
L 4 -120 -380 -100 -380 {}
T {gp_p6} -95 -386 0 0 0.15 0.15 {}
L 4 -120 -360 -100 -360 {}
T {gp_p7} -95 -366 0 0 0.15 0.15 {}
L 4 -120 -340 -100 -340 {}
T {gp_p8} -95 -346 0 0 0.15 0.15 {}
L 4 -120 -320 -100 -320 {}
T {gp_p9} -95 -326 0 0 0.15 0.15 {}
L 4 -120 -300 -100 -300 {}
T {gp_p10} -95 -306 0 0 0.15 0.15 {}
L 4 -120 -280 -100 -280 {}
T {gp_p11} -95 -286 0 0 0.15 0.15 {}
L 4 -120 -260 -100 -260 {}
T {gp_p12} -95 -266 0 0 0.15 0.15 {}
L 4 -120 -240 -100 -240 {}
T {gn_p2} -95 -246 0 0 0.15 0.15 {}
L 4 -120 -220 -100 -220 {}
T {gn_p3} -95 -226 0 0 0.15 0.15 {}
L 4 -120 -200 -100 -200 {}
T {gn_p4} -95 -206 0 0 0.15 0.15 {}
L 4 -120 -180 -100 -180 {}
T {gn_p5} -95 -186 0 0 0.15 0.15 {}
L 4 -120 -160 -100 -160 {}
T {gn_p6} -95 -166 0 0 0.15 0.15 {}
L 4 -120 -140 -100 -140 {}
T {gn_p7} -95 -146 0 0 0.15 0.15 {}
L 4 -120 -120 -100 -120 {}
T {gn_p8} -95 -126 0 0 0.15 0.15 {}
L 4 -120 -100 -100 -100 {}
T {gn_p9} -95 -106 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {gn_p10} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {gn_p11} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {gn_p12} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {gp_n2} -95 -26 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {gp_n3} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {gp_n4} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {gp_n5} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {gp_n6} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {gp_n7} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {gp_n8} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {gp_n9} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {gp_n10} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {gp_n11} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
T {gp_n12} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
T {gn_n2} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
T {gn_n3} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
T {gn_n4} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
T {gn_n5} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
T {gn_n6} -95 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
T {gn_n7} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
T {gn_n8} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
T {gn_n9} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
T {gn_n10} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
T {gn_n11} -95 374 0 0 0.15 0.15 {}
L 4 -120 400 -100 400 {}
T {gn_n12} -95 394 0 0 0.15 0.15 {}
L 4 -120 420 -100 420 {}
T {top_rst_p} -95 414 0 0 0.15 0.15 {}
L 4 -120 440 -100 440 {}
T {top_rst_n} -95 434 0 0 0.15 0.15 {}
L 4 -120 460 -100 460 {}
T {cal_reset} -95 454 0 0 0.15 0.15 {}
L 4 100 20 120 20 {}
T {vmid} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {vcal} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {vref} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {vdd} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {vss} 95 94 0 1 0.15 0.15 {}
T {@symname} -60 -510 0 0 0.25 0.25 {}
T {@name} -60 485 0 0 0.2 0.2 {}
