v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=clk_in}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=comp_en}
C {devices/opin.sym} -400 -40 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 0 0 0 {name=p4 lab=comp_clk}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=vss}
T {Input inverter} -80 -120 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
T {drives the NOR and the clock driver, input behind 100 ohm} 60 -40 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 0 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {half of MIP} 960 -40 0 0 0.2 0.2 {}
T {Controller clock} -80 130 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 250 0 0 {name=MDP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
T {drives one buffer input and the route} 60 210 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 250 0 0 {name=MDN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {half of MDP} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic spiceprefix=X C=10f}
T {route to the controller} 40 360 0 0 0.2 0.2 {}
T {Comparator clock, clk AND comp_en} -80 530 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 650 0 0 {name=MEP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {comp_en changes only while clk is low, so this path is not timed} 60 610 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 650 0 0 {name=MEN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {half of MEP} 960 610 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 800 0 0 {name=MGP1 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u}
T {NOR of nclk and nen, series PMOS wide for a sharp latch clock} 60 760 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 800 0 0 {name=MGP2 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u}
T {nclk next to the output for the faster edge} 960 760 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 950 0 0 {name=MGN1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {a quarter of the PMOS stack} 60 910 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 950 0 0 {name=MGN2 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {holds comp_clk low while comp_en is low} 960 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
T {route to the latch} 40 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -20 250 0 0 {name=l16 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} 20 280 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 220 0 1 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 880 250 0 0 {name=l20 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} 920 280 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l25 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} -20 650 0 0 {name=l26 sig_type=std_logic lab=comp_en}
C {devices/lab_pin.sym} 20 680 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 620 0 1 {name=l29 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 880 650 0 0 {name=l30 sig_type=std_logic lab=comp_en}
C {devices/lab_pin.sym} 920 680 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 650 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 770 0 1 {name=l37 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 880 800 0 0 {name=l38 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} 920 830 0 1 {name=l39 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 920 800 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 1 {name=l41 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} -20 950 0 0 {name=l42 sig_type=std_logic lab=nclk}
C {devices/lab_pin.sym} 20 980 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 920 0 1 {name=l45 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 880 950 0 0 {name=l46 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 920 980 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 950 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l49 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l50 sig_type=std_logic lab=vss}
