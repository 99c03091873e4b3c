v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=vss}
T {Delay of the clock fall} -80 -120 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
T {wide, so that R1 and not this device sets the delay at the slow corners} 60 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/nmos_lv.sym} 900 0 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {half of MI1P} 960 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1 model=rppd spiceprefix=X w=0.5e-6 l=122e-6 body=vss b=0 m=1}
T {about 62 kohm at tt. rppd, because its spread over corners is the smallest of the kit's resistors. Its own capacitance is part of the delay} 40 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 120 0 1 {name=l9 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 0 180 0 1 {name=l10 sig_type=std_logic lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {about 24 fF, small because it is charged every cycle. With R1 the clear ends 1.6 ns (ff_cold) to 2.9 ns (ss_cold) after the fall, after the latest DAC launch and before the next rise} 940 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 120 0 1 {name=l11 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 900 180 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/nmos_lv.sym} 0 225 0 0 {name=MRS model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {empties C1 while clk is high, so every delay starts from 0 V. Without it a slow corner can lose the pulse} 60 185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 195 0 1 {name=l13 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} -20 225 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 255 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 225 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/pmos_lv.sym} 0 300 0 0 {name=MI2P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {squares the slow ramp} 60 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/nmos_lv.sym} 900 300 0 0 {name=MI2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {half of MI2P} 960 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 1 {name=l21 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 920 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/pmos_lv.sym} 0 450 0 0 {name=MI3P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {clock fall, delayed} 60 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 1 {name=l25 sig_type=std_logic lab=delayedb}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 20 480 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/nmos_lv.sym} 900 450 0 0 {name=MI3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {half of MI3P} 960 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 420 0 1 {name=l29 sig_type=std_logic lab=delayedb}
C {devices/lab_pin.sym} 880 450 0 0 {name=l30 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 920 480 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Clear pulse, high from the fall until the delayed fall} -80 580 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 700 0 0 {name=MNP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {series PMOS of the NOR, twice the NMOS} 60 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/pmos_lv.sym} 900 700 0 0 {name=MNP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {matches MNP1} 960 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 670 0 1 {name=l37 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 880 700 0 0 {name=l38 sig_type=std_logic lab=delayedb}
C {devices/lab_pin.sym} 920 730 0 1 {name=l39 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 920 700 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/nmos_lv.sym} 0 850 0 0 {name=MNN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {ends the pulse at the next rise at the latest} 60 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 820 0 1 {name=l41 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} -20 850 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 880 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/nmos_lv.sym} 900 850 0 0 {name=MNN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {ends the pulse after the delay} 960 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 820 0 1 {name=l45 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 880 850 0 0 {name=l46 sig_type=std_logic lab=delayedb}
C {devices/lab_pin.sym} 920 880 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 850 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Switch across the preamplifier outputs} -80 980 0 0 0.35 0.35 {}
C {devices/nmos_lv.sym} 0 1100 0 0 {name=MSW model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {about 2 kohm at ss_cold, enough to hold outp and outn within 40 mV with the whole tail on one side, small for little charge injection} 60 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l50 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l51 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=CW1 model=cparasitic spiceprefix=X C=2f}
T {route to the switch} 940 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l53 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l54 sig_type=std_logic lab=vss}
