v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 0 0 0 {name=p_top_p lab=top_p}
C {devices/iopin.sym} -800 30 0 0 {name=p_top_n lab=top_n}
C {devices/iopin.sym} -800 60 0 0 {name=p_bp_p2 lab=bp_p2}
C {devices/iopin.sym} -800 90 0 0 {name=p_bp_p3 lab=bp_p3}
C {devices/iopin.sym} -800 120 0 0 {name=p_bp_p4 lab=bp_p4}
C {devices/iopin.sym} -800 150 0 0 {name=p_bp_p5 lab=bp_p5}
C {devices/iopin.sym} -800 180 0 0 {name=p_bp_p6 lab=bp_p6}
C {devices/iopin.sym} -800 210 0 0 {name=p_bp_p7 lab=bp_p7}
C {devices/iopin.sym} -800 240 0 0 {name=p_bp_p8 lab=bp_p8}
C {devices/iopin.sym} -800 270 0 0 {name=p_bp_p9 lab=bp_p9}
C {devices/iopin.sym} -800 300 0 0 {name=p_bp_p10 lab=bp_p10}
C {devices/iopin.sym} -800 330 0 0 {name=p_bp_p11 lab=bp_p11}
C {devices/iopin.sym} -800 360 0 0 {name=p_bp_p12 lab=bp_p12}
C {devices/iopin.sym} -800 390 0 0 {name=p_bp_n2 lab=bp_n2}
C {devices/iopin.sym} -800 420 0 0 {name=p_bp_n3 lab=bp_n3}
C {devices/iopin.sym} -800 450 0 0 {name=p_bp_n4 lab=bp_n4}
C {devices/iopin.sym} -800 480 0 0 {name=p_bp_n5 lab=bp_n5}
C {devices/iopin.sym} -800 510 0 0 {name=p_bp_n6 lab=bp_n6}
C {devices/iopin.sym} -800 540 0 0 {name=p_bp_n7 lab=bp_n7}
C {devices/iopin.sym} -800 570 0 0 {name=p_bp_n8 lab=bp_n8}
C {devices/iopin.sym} -800 600 0 0 {name=p_bp_n9 lab=bp_n9}
C {devices/iopin.sym} -800 630 0 0 {name=p_bp_n10 lab=bp_n10}
C {devices/iopin.sym} -800 660 0 0 {name=p_bp_n11 lab=bp_n11}
C {devices/iopin.sym} -800 690 0 0 {name=p_bp_n12 lab=bp_n12}
C {devices/ipin.sym} -800 720 0 0 {name=p_gp_p2 lab=gp_p2}
C {devices/ipin.sym} -800 750 0 0 {name=p_gp_p3 lab=gp_p3}
C {devices/ipin.sym} -800 780 0 0 {name=p_gp_p4 lab=gp_p4}
C {devices/ipin.sym} -800 810 0 0 {name=p_gp_p5 lab=gp_p5}
C {devices/ipin.sym} -800 840 0 0 {name=p_gp_p6 lab=gp_p6}
C {devices/ipin.sym} -800 870 0 0 {name=p_gp_p7 lab=gp_p7}
C {devices/ipin.sym} -800 900 0 0 {name=p_gp_p8 lab=gp_p8}
C {devices/ipin.sym} -800 930 0 0 {name=p_gp_p9 lab=gp_p9}
C {devices/ipin.sym} -800 960 0 0 {name=p_gp_p10 lab=gp_p10}
C {devices/ipin.sym} -800 990 0 0 {name=p_gp_p11 lab=gp_p11}
C {devices/ipin.sym} -800 1020 0 0 {name=p_gp_p12 lab=gp_p12}
C {devices/ipin.sym} -800 1050 0 0 {name=p_gn_p2 lab=gn_p2}
C {devices/ipin.sym} -800 1080 0 0 {name=p_gn_p3 lab=gn_p3}
C {devices/ipin.sym} -800 1110 0 0 {name=p_gn_p4 lab=gn_p4}
C {devices/ipin.sym} -800 1140 0 0 {name=p_gn_p5 lab=gn_p5}
C {devices/ipin.sym} -800 1170 0 0 {name=p_gn_p6 lab=gn_p6}
C {devices/ipin.sym} -800 1200 0 0 {name=p_gn_p7 lab=gn_p7}
C {devices/ipin.sym} -800 1230 0 0 {name=p_gn_p8 lab=gn_p8}
C {devices/ipin.sym} -800 1260 0 0 {name=p_gn_p9 lab=gn_p9}
C {devices/ipin.sym} -800 1290 0 0 {name=p_gn_p10 lab=gn_p10}
C {devices/ipin.sym} -800 1320 0 0 {name=p_gn_p11 lab=gn_p11}
C {devices/ipin.sym} -800 1350 0 0 {name=p_gn_p12 lab=gn_p12}
C {devices/ipin.sym} -800 1380 0 0 {name=p_gp_n2 lab=gp_n2}
C {devices/ipin.sym} -800 1410 0 0 {name=p_gp_n3 lab=gp_n3}
C {devices/ipin.sym} -800 1440 0 0 {name=p_gp_n4 lab=gp_n4}
C {devices/ipin.sym} -800 1470 0 0 {name=p_gp_n5 lab=gp_n5}
C {devices/ipin.sym} -800 1500 0 0 {name=p_gp_n6 lab=gp_n6}
C {devices/ipin.sym} -800 1530 0 0 {name=p_gp_n7 lab=gp_n7}
C {devices/ipin.sym} -800 1560 0 0 {name=p_gp_n8 lab=gp_n8}
C {devices/ipin.sym} -800 1590 0 0 {name=p_gp_n9 lab=gp_n9}
C {devices/ipin.sym} -800 1620 0 0 {name=p_gp_n10 lab=gp_n10}
C {devices/ipin.sym} -800 1650 0 0 {name=p_gp_n11 lab=gp_n11}
C {devices/ipin.sym} -800 1680 0 0 {name=p_gp_n12 lab=gp_n12}
C {devices/ipin.sym} -800 1710 0 0 {name=p_gn_n2 lab=gn_n2}
C {devices/ipin.sym} -800 1740 0 0 {name=p_gn_n3 lab=gn_n3}
C {devices/ipin.sym} -800 1770 0 0 {name=p_gn_n4 lab=gn_n4}
C {devices/ipin.sym} -800 1800 0 0 {name=p_gn_n5 lab=gn_n5}
C {devices/ipin.sym} -800 1830 0 0 {name=p_gn_n6 lab=gn_n6}
C {devices/ipin.sym} -800 1860 0 0 {name=p_gn_n7 lab=gn_n7}
C {devices/ipin.sym} -800 1890 0 0 {name=p_gn_n8 lab=gn_n8}
C {devices/ipin.sym} -800 1920 0 0 {name=p_gn_n9 lab=gn_n9}
C {devices/ipin.sym} -800 1950 0 0 {name=p_gn_n10 lab=gn_n10}
C {devices/ipin.sym} -800 1980 0 0 {name=p_gn_n11 lab=gn_n11}
C {devices/ipin.sym} -800 2010 0 0 {name=p_gn_n12 lab=gn_n12}
C {devices/ipin.sym} -800 2040 0 0 {name=p_top_rst_p lab=top_rst_p}
C {devices/ipin.sym} -800 2070 0 0 {name=p_top_rst_n lab=top_rst_n}
C {devices/ipin.sym} -800 2100 0 0 {name=p_cal_reset lab=cal_reset}
C {devices/iopin.sym} -800 2130 0 0 {name=p_vmid lab=vmid}
C {devices/iopin.sym} -800 2160 0 0 {name=p_vcal lab=vcal}
C {devices/iopin.sym} -800 2190 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} -800 2220 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -800 2250 0 0 {name=p_vss lab=vss}
T {side p: array} -40 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp2[23:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bp_p2}
T {C2, 24 MSB units} 90 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cp3[11:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 1 {name=l3 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 190 0 1 {name=l4 sig_type=std_logic lab=bp_p3}
T {C3, 12 MSB units} 90 140 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=Cp4[6:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l5 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 350 0 1 {name=l6 sig_type=std_logic lab=bp_p4}
T {C4, 7 MSB units} 90 300 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cp5[3:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l7 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 510 0 1 {name=l8 sig_type=std_logic lab=bp_p5}
T {C5, 4 MSB units} 90 460 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=Cp6[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l9 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 670 0 1 {name=l10 sig_type=std_logic lab=bp_p6}
T {C6, 2 MSB units} 90 620 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cp7[0:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l11 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 830 0 1 {name=l12 sig_type=std_logic lab=bp_p7}
T {C7, 1 MSB units} 90 780 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cp8[9:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 1 {name=l13 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 0 990 0 1 {name=l14 sig_type=std_logic lab=bp_p8}
T {C8, 10 LSB units} 90 940 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=Cp9[5:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l15 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l16 sig_type=std_logic lab=bp_p9}
T {C9, 6 LSB units} 90 1100 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=Cp10[3:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l17 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l18 sig_type=std_logic lab=bp_p10}
T {C10, 4 LSB units} 90 1260 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cp11[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l19 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l20 sig_type=std_logic lab=bp_p11}
T {C11, 2 LSB units} 90 1420 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cp12[0:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l21 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l22 sig_type=std_logic lab=bp_p12}
T {C12, 1 LSB units} 90 1580 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CBp[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l23 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l24 sig_type=std_logic lab=bridge_p}
T {bridge, 2 units: an LSB unit weighs 1/20 of an MSB unit} 510 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 160 0 0 {name=CTp[14:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l25 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 420 190 0 1 {name=l26 sig_type=std_logic lab=vss}
T {termination, 15 units, bottom plate grounded} 510 140 0 0 0.15 0.15 {layer=8}
T {side p: bottom-plate switches} 800 -90 0 0 0.3 0.3 {layer=4}
C {devices/pmos_lv.sym} 840 0 0 0 {name=MPp2 model=sg13_lv_pmos spiceprefix=X w=5.76u l=0.13u ng=3 ad=1.306p as=1.306p pd=9.04u ps=9.04u}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l27 sig_type=std_logic lab=bp_p2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=gp_p2}
C {devices/lab_pin.sym} 860 30 0 1 {name=l29 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 0 0 1 {name=l30 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 -20 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 160 0 0 {name=MPp3 model=sg13_lv_pmos spiceprefix=X w=2.88u l=0.13u ng=1 ad=0.9792p as=0.9792p pd=6.44u ps=6.44u}
C {devices/lab_pin.sym} 860 130 0 1 {name=l31 sig_type=std_logic lab=bp_p3}
C {devices/lab_pin.sym} 820 160 0 0 {name=l32 sig_type=std_logic lab=gp_p3}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 160 0 1 {name=l34 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 320 0 0 {name=MPp4 model=sg13_lv_pmos spiceprefix=X w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 sig_type=std_logic lab=bp_p4}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=gp_p4}
C {devices/lab_pin.sym} 860 350 0 1 {name=l37 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 320 0 1 {name=l38 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 480 0 0 {name=MPp5 model=sg13_lv_pmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 860 450 0 1 {name=l39 sig_type=std_logic lab=bp_p5}
C {devices/lab_pin.sym} 820 480 0 0 {name=l40 sig_type=std_logic lab=gp_p5}
C {devices/lab_pin.sym} 860 510 0 1 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 480 0 1 {name=l42 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 640 0 0 {name=MPp6 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 860 610 0 1 {name=l43 sig_type=std_logic lab=bp_p6}
C {devices/lab_pin.sym} 820 640 0 0 {name=l44 sig_type=std_logic lab=gp_p6}
C {devices/lab_pin.sym} 860 670 0 1 {name=l45 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 640 0 1 {name=l46 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 620 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 800 0 0 {name=MPp7 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 860 770 0 1 {name=l47 sig_type=std_logic lab=bp_p7}
C {devices/lab_pin.sym} 820 800 0 0 {name=l48 sig_type=std_logic lab=gp_p7}
C {devices/lab_pin.sym} 860 830 0 1 {name=l49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 800 0 1 {name=l50 sig_type=std_logic lab=vref}
T {twice the per-unit width, to hold the line against the kick of C8's edge} 930 780 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 960 0 0 {name=MPp8 model=sg13_lv_pmos spiceprefix=X w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {devices/lab_pin.sym} 860 930 0 1 {name=l51 sig_type=std_logic lab=bp_p8}
C {devices/lab_pin.sym} 820 960 0 0 {name=l52 sig_type=std_logic lab=gp_p8}
C {devices/lab_pin.sym} 860 990 0 1 {name=l53 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 960 0 1 {name=l54 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 940 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 1120 0 0 {name=MPp9 model=sg13_lv_pmos spiceprefix=X w=1.44u l=0.13u ng=1 ad=0.4896p as=0.4896p pd=3.56u ps=3.56u}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l55 sig_type=std_logic lab=bp_p9}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l56 sig_type=std_logic lab=gp_p9}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l57 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l58 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 1280 0 0 {name=MPp10 model=sg13_lv_pmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l59 sig_type=std_logic lab=bp_p10}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l60 sig_type=std_logic lab=gp_p10}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l61 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l62 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 1260 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 1440 0 0 {name=MPp11 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l63 sig_type=std_logic lab=bp_p11}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l64 sig_type=std_logic lab=gp_p11}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l65 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l66 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 1420 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 1600 0 0 {name=MPp12 model=sg13_lv_pmos spiceprefix=X w=0.24u l=0.13u ng=1 ad=0.0816p as=0.0816p pd=1.16u ps=1.16u}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l67 sig_type=std_logic lab=bp_p12}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l68 sig_type=std_logic lab=gp_p12}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l69 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l70 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 930 1580 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 0 0 0 {name=MNp2 model=sg13_lv_nmos spiceprefix=X w=1.92u l=0.13u ng=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l71 sig_type=std_logic lab=bp_p2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l72 sig_type=std_logic lab=gn_p2}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l74 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 160 0 0 {name=MNp3 model=sg13_lv_nmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l75 sig_type=std_logic lab=bp_p3}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l76 sig_type=std_logic lab=gn_p3}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l78 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 320 0 0 {name=MNp4 model=sg13_lv_nmos spiceprefix=X w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l79 sig_type=std_logic lab=bp_p4}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l80 sig_type=std_logic lab=gn_p4}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l82 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 480 0 0 {name=MNp5 model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l83 sig_type=std_logic lab=bp_p5}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l84 sig_type=std_logic lab=gn_p5}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l86 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 460 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 640 0 0 {name=MNp6 model=sg13_lv_nmos spiceprefix=X w=0.16u l=0.13u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l87 sig_type=std_logic lab=bp_p6}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l88 sig_type=std_logic lab=gn_p6}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l90 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 800 0 0 {name=MNp7 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l91 sig_type=std_logic lab=bp_p7}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l92 sig_type=std_logic lab=gn_p7}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 960 0 0 {name=MNp8 model=sg13_lv_nmos spiceprefix=X w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l95 sig_type=std_logic lab=bp_p8}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l96 sig_type=std_logic lab=gn_p8}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l98 sig_type=std_logic lab=vss}
T {twice the per-unit width, because the extracted line carries about 96 fF} 1350 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 1120 0 0 {name=MNp9 model=sg13_lv_nmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=l99 sig_type=std_logic lab=bp_p9}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l100 sig_type=std_logic lab=gn_p9}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 1100 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 1280 0 0 {name=MNp10 model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l103 sig_type=std_logic lab=bp_p10}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l104 sig_type=std_logic lab=gn_p10}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l106 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 1260 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 1440 0 0 {name=MNp11 model=sg13_lv_nmos spiceprefix=X w=0.16u l=0.13u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l107 sig_type=std_logic lab=bp_p11}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l108 sig_type=std_logic lab=gn_p11}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l110 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 1420 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 1600 0 0 {name=MNp12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l111 sig_type=std_logic lab=bp_p12}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l112 sig_type=std_logic lab=gn_p12}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 1350 1580 0 0 0.15 0.15 {layer=8}
T {side p: resets} 1640 -90 0 0 0.3 0.3 {layer=4}
C {devices/nmos_lv.sym} 1680 0 0 0 {name=MNtop_p model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l115 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l116 sig_type=std_logic lab=top_rst_p}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l118 sig_type=std_logic lab=vss}
T {0.6 um: resets the top plate with tau under 1 ns at ss; its 0.1 nA of leakage at 125 C is 0.01 LSB over the hold} 1770 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1680 160 0 0 {name=MNcal_p model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l119 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l120 sig_type=std_logic lab=cal_reset}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l121 sig_type=std_logic lab=vcal}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l122 sig_type=std_logic lab=vss}
T {4 um in two fingers: settles C2's 240 LSB setup step to 0.012 LSB in the two reset cycles at ss_cold, where vcal leaves 0.7 V of gate drive; at 0.15 um the calibration on transistors measured C5 10 LSB off. Wider ones cost noise and model agreement at ss_hot (design notes)} 1770 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1680 320 0 0 {name=MNbridge_p model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l123 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l124 sig_type=std_logic lab=top_rst_p}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l125 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l126 sig_type=std_logic lab=vss}
T {8 um: vmid leaves it 0.6 V of gate drive at ss_cold; in hold its Vgs is near -0.5 V, so it hardly leaks} 1770 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1680 480 0 0 {name=MNbridge_cal_p model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l127 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l128 sig_type=std_logic lab=cal_reset}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l129 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l130 sig_type=std_logic lab=vss}
T {4 um in two fingers: resets the bridge node to vmid with the top plate in the same two cycles; 2 um left 0.2 LSB at ss_cold} 1770 460 0 0 0.15 0.15 {layer=8}
T {side n: array} 2480 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=Cn2[23:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l157 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l158 sig_type=std_logic lab=bp_n2}
T {C2, 24 MSB units} 2610 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 160 0 0 {name=Cn3[11:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l159 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 190 0 1 {name=l160 sig_type=std_logic lab=bp_n3}
T {C3, 12 MSB units} 2610 140 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 320 0 0 {name=Cn4[6:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l161 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l162 sig_type=std_logic lab=bp_n4}
T {C4, 7 MSB units} 2610 300 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 480 0 0 {name=Cn5[3:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l163 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l164 sig_type=std_logic lab=bp_n5}
T {C5, 4 MSB units} 2610 460 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 640 0 0 {name=Cn6[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l165 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l166 sig_type=std_logic lab=bp_n6}
T {C6, 2 MSB units} 2610 620 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 800 0 0 {name=Cn7[0:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l167 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l168 sig_type=std_logic lab=bp_n7}
T {C7, 1 MSB units} 2610 780 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 960 0 0 {name=Cn8[9:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l169 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2520 990 0 1 {name=l170 sig_type=std_logic lab=bp_n8}
T {C8, 10 LSB units} 2610 940 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 1120 0 0 {name=Cn9[5:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1090 0 1 {name=l171 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2520 1150 0 1 {name=l172 sig_type=std_logic lab=bp_n9}
T {C9, 6 LSB units} 2610 1100 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 1280 0 0 {name=Cn10[3:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1250 0 1 {name=l173 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2520 1310 0 1 {name=l174 sig_type=std_logic lab=bp_n10}
T {C10, 4 LSB units} 2610 1260 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 1440 0 0 {name=Cn11[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1410 0 1 {name=l175 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l176 sig_type=std_logic lab=bp_n11}
T {C11, 2 LSB units} 2610 1420 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2520 1600 0 0 {name=Cn12[0:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 1 {name=l177 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2520 1630 0 1 {name=l178 sig_type=std_logic lab=bp_n12}
T {C12, 1 LSB units} 2610 1580 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=CBn[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l179 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l180 sig_type=std_logic lab=bridge_n}
T {bridge, 2 units: an LSB unit weighs 1/20 of an MSB unit} 3030 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2940 160 0 0 {name=CTn[14:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 130 0 1 {name=l181 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l182 sig_type=std_logic lab=vss}
T {termination, 15 units, bottom plate grounded} 3030 140 0 0 0.15 0.15 {layer=8}
T {side n: bottom-plate switches} 3320 -90 0 0 0.3 0.3 {layer=4}
C {devices/pmos_lv.sym} 3360 0 0 0 {name=MPn2 model=sg13_lv_pmos spiceprefix=X w=5.76u l=0.13u ng=3 ad=1.306p as=1.306p pd=9.04u ps=9.04u}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l183 sig_type=std_logic lab=bp_n2}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l184 sig_type=std_logic lab=gp_n2}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l185 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l186 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 -20 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 160 0 0 {name=MPn3 model=sg13_lv_pmos spiceprefix=X w=2.88u l=0.13u ng=1 ad=0.9792p as=0.9792p pd=6.44u ps=6.44u}
C {devices/lab_pin.sym} 3380 130 0 1 {name=l187 sig_type=std_logic lab=bp_n3}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l188 sig_type=std_logic lab=gp_n3}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l189 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l190 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 320 0 0 {name=MPn4 model=sg13_lv_pmos spiceprefix=X w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u}
C {devices/lab_pin.sym} 3380 290 0 1 {name=l191 sig_type=std_logic lab=bp_n4}
C {devices/lab_pin.sym} 3340 320 0 0 {name=l192 sig_type=std_logic lab=gp_n4}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l193 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 320 0 1 {name=l194 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 480 0 0 {name=MPn5 model=sg13_lv_pmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l195 sig_type=std_logic lab=bp_n5}
C {devices/lab_pin.sym} 3340 480 0 0 {name=l196 sig_type=std_logic lab=gp_n5}
C {devices/lab_pin.sym} 3380 510 0 1 {name=l197 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 480 0 1 {name=l198 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 640 0 0 {name=MPn6 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l199 sig_type=std_logic lab=bp_n6}
C {devices/lab_pin.sym} 3340 640 0 0 {name=l200 sig_type=std_logic lab=gp_n6}
C {devices/lab_pin.sym} 3380 670 0 1 {name=l201 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 640 0 1 {name=l202 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 620 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 800 0 0 {name=MPn7 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 3380 770 0 1 {name=l203 sig_type=std_logic lab=bp_n7}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l204 sig_type=std_logic lab=gp_n7}
C {devices/lab_pin.sym} 3380 830 0 1 {name=l205 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 800 0 1 {name=l206 sig_type=std_logic lab=vref}
T {twice the per-unit width, to hold the line against the kick of C8's edge} 3450 780 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 960 0 0 {name=MPn8 model=sg13_lv_pmos spiceprefix=X w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {devices/lab_pin.sym} 3380 930 0 1 {name=l207 sig_type=std_logic lab=bp_n8}
C {devices/lab_pin.sym} 3340 960 0 0 {name=l208 sig_type=std_logic lab=gp_n8}
C {devices/lab_pin.sym} 3380 990 0 1 {name=l209 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 960 0 1 {name=l210 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 940 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 1120 0 0 {name=MPn9 model=sg13_lv_pmos spiceprefix=X w=1.44u l=0.13u ng=1 ad=0.4896p as=0.4896p pd=3.56u ps=3.56u}
C {devices/lab_pin.sym} 3380 1090 0 1 {name=l211 sig_type=std_logic lab=bp_n9}
C {devices/lab_pin.sym} 3340 1120 0 0 {name=l212 sig_type=std_logic lab=gp_n9}
C {devices/lab_pin.sym} 3380 1150 0 1 {name=l213 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 1120 0 1 {name=l214 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 1280 0 0 {name=MPn10 model=sg13_lv_pmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 3380 1250 0 1 {name=l215 sig_type=std_logic lab=bp_n10}
C {devices/lab_pin.sym} 3340 1280 0 0 {name=l216 sig_type=std_logic lab=gp_n10}
C {devices/lab_pin.sym} 3380 1310 0 1 {name=l217 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 1280 0 1 {name=l218 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 1260 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 1440 0 0 {name=MPn11 model=sg13_lv_pmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 3380 1410 0 1 {name=l219 sig_type=std_logic lab=bp_n11}
C {devices/lab_pin.sym} 3340 1440 0 0 {name=l220 sig_type=std_logic lab=gp_n11}
C {devices/lab_pin.sym} 3380 1470 0 1 {name=l221 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 1440 0 1 {name=l222 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 1420 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 1600 0 0 {name=MPn12 model=sg13_lv_pmos spiceprefix=X w=0.24u l=0.13u ng=1 ad=0.0816p as=0.0816p pd=1.16u ps=1.16u}
C {devices/lab_pin.sym} 3380 1570 0 1 {name=l223 sig_type=std_logic lab=bp_n12}
C {devices/lab_pin.sym} 3340 1600 0 0 {name=l224 sig_type=std_logic lab=gp_n12}
C {devices/lab_pin.sym} 3380 1630 0 1 {name=l225 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3380 1600 0 1 {name=l226 sig_type=std_logic lab=vref}
T {0.24 um per unit: same tau for every bit, under 0.25 ns at ss_hot} 3450 1580 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 0 0 0 {name=MNn2 model=sg13_lv_nmos spiceprefix=X w=1.92u l=0.13u ng=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l227 sig_type=std_logic lab=bp_n2}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l228 sig_type=std_logic lab=gn_n2}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l230 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 160 0 0 {name=MNn3 model=sg13_lv_nmos spiceprefix=X w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u}
C {devices/lab_pin.sym} 3800 130 0 1 {name=l231 sig_type=std_logic lab=bp_n3}
C {devices/lab_pin.sym} 3760 160 0 0 {name=l232 sig_type=std_logic lab=gn_n3}
C {devices/lab_pin.sym} 3800 190 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 160 0 1 {name=l234 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 320 0 0 {name=MNn4 model=sg13_lv_nmos spiceprefix=X w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u}
C {devices/lab_pin.sym} 3800 290 0 1 {name=l235 sig_type=std_logic lab=bp_n4}
C {devices/lab_pin.sym} 3760 320 0 0 {name=l236 sig_type=std_logic lab=gn_n4}
C {devices/lab_pin.sym} 3800 350 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 320 0 1 {name=l238 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 480 0 0 {name=MNn5 model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u}
C {devices/lab_pin.sym} 3800 450 0 1 {name=l239 sig_type=std_logic lab=bp_n5}
C {devices/lab_pin.sym} 3760 480 0 0 {name=l240 sig_type=std_logic lab=gn_n5}
C {devices/lab_pin.sym} 3800 510 0 1 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 480 0 1 {name=l242 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 460 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 640 0 0 {name=MNn6 model=sg13_lv_nmos spiceprefix=X w=0.16u l=0.13u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u}
C {devices/lab_pin.sym} 3800 610 0 1 {name=l243 sig_type=std_logic lab=bp_n6}
C {devices/lab_pin.sym} 3760 640 0 0 {name=l244 sig_type=std_logic lab=gn_n6}
C {devices/lab_pin.sym} 3800 670 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 640 0 1 {name=l246 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 800 0 0 {name=MNn7 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 3800 770 0 1 {name=l247 sig_type=std_logic lab=bp_n7}
C {devices/lab_pin.sym} 3760 800 0 0 {name=l248 sig_type=std_logic lab=gn_n7}
C {devices/lab_pin.sym} 3800 830 0 1 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 800 0 1 {name=l250 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 960 0 0 {name=MNn8 model=sg13_lv_nmos spiceprefix=X w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {devices/lab_pin.sym} 3800 930 0 1 {name=l251 sig_type=std_logic lab=bp_n8}
C {devices/lab_pin.sym} 3760 960 0 0 {name=l252 sig_type=std_logic lab=gn_n8}
C {devices/lab_pin.sym} 3800 990 0 1 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 960 0 1 {name=l254 sig_type=std_logic lab=vss}
T {twice the per-unit width, because the extracted line carries about 96 fF} 3870 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 1120 0 0 {name=MNn9 model=sg13_lv_nmos spiceprefix=X w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u}
C {devices/lab_pin.sym} 3800 1090 0 1 {name=l255 sig_type=std_logic lab=bp_n9}
C {devices/lab_pin.sym} 3760 1120 0 0 {name=l256 sig_type=std_logic lab=gn_n9}
C {devices/lab_pin.sym} 3800 1150 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1120 0 1 {name=l258 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 1100 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 1280 0 0 {name=MNn10 model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u}
C {devices/lab_pin.sym} 3800 1250 0 1 {name=l259 sig_type=std_logic lab=bp_n10}
C {devices/lab_pin.sym} 3760 1280 0 0 {name=l260 sig_type=std_logic lab=gn_n10}
C {devices/lab_pin.sym} 3800 1310 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1280 0 1 {name=l262 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 1260 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 1440 0 0 {name=MNn11 model=sg13_lv_nmos spiceprefix=X w=0.16u l=0.13u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u}
C {devices/lab_pin.sym} 3800 1410 0 1 {name=l263 sig_type=std_logic lab=bp_n11}
C {devices/lab_pin.sym} 3760 1440 0 0 {name=l264 sig_type=std_logic lab=gn_n11}
C {devices/lab_pin.sym} 3800 1470 0 1 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1440 0 1 {name=l266 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 1420 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3780 1600 0 0 {name=MNn12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 3800 1570 0 1 {name=l267 sig_type=std_logic lab=bp_n12}
C {devices/lab_pin.sym} 3760 1600 0 0 {name=l268 sig_type=std_logic lab=gn_n12}
C {devices/lab_pin.sym} 3800 1630 0 1 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1600 0 1 {name=l270 sig_type=std_logic lab=vss}
T {0.08 um per unit: same tau for every bit} 3870 1580 0 0 0.15 0.15 {layer=8}
T {side n: resets} 4160 -90 0 0 0.3 0.3 {layer=4}
C {devices/nmos_lv.sym} 4200 0 0 0 {name=MNtop_n model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l271 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l272 sig_type=std_logic lab=top_rst_n}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l274 sig_type=std_logic lab=vss}
T {0.6 um: resets the top plate with tau under 1 ns at ss; its 0.1 nA of leakage at 125 C is 0.01 LSB over the hold} 4290 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 4200 160 0 0 {name=MNcal_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l275 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l276 sig_type=std_logic lab=cal_reset}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l277 sig_type=std_logic lab=vcal}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l278 sig_type=std_logic lab=vss}
T {4 um in two fingers: settles C2's 240 LSB setup step to 0.012 LSB in the two reset cycles at ss_cold, where vcal leaves 0.7 V of gate drive; at 0.15 um the calibration on transistors measured C5 10 LSB off. Wider ones cost noise and model agreement at ss_hot (design notes)} 4290 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 4200 320 0 0 {name=MNbridge_n model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l279 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l280 sig_type=std_logic lab=top_rst_n}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l281 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 4220 320 0 1 {name=l282 sig_type=std_logic lab=vss}
T {8 um: vmid leaves it 0.6 V of gate drive at ss_cold; in hold its Vgs is near -0.5 V, so it hardly leaks} 4290 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 4200 480 0 0 {name=MNbridge_cal_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l283 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l284 sig_type=std_logic lab=cal_reset}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l285 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l286 sig_type=std_logic lab=vss}
T {4 um in two fingers: resets the bridge node to vmid with the top plate in the same two cycles; 2 um left 0.2 LSB at ss_cold} 4290 460 0 0 0.15 0.15 {layer=8}
T {Capacitive DAC, both sides} -800 -200 0 0 0.4 0.4 {layer=4}
