v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 0 0 0 {name=p4 lab=comp}
C {devices/opin.sym} -400 40 0 0 {name=p5 lab=compb}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vss}
T {Clock driver} -80 -120 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MCP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
T {drives the tail and four resets, about 15 fF} 60 -40 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 0 0 0 {name=MCN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {half of MCP} 960 -40 0 0 0.2 0.2 {}
T {Input stage} -80 130 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 250 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {tail switch, sets the integrating current. Narrow for a longer window and less noise, decision 1.3 ns at ss_hot} 60 210 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 250 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u}
T {input pair, wide for a low overdrive and so a low latch noise, loads the preamp by about 15 fF} 960 210 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 400 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u}
T {matches M1} 60 360 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 400 0 0 {name=MCA model=sg13_lv_pmos spiceprefix=X w=2u l=1.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {gate capacitor on da, large only while da is below VDD - Vtp} 960 360 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 550 0 0 {name=MCB model=sg13_lv_pmos spiceprefix=X w=2u l=1.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {sets the integration time and so the latch noise, 9 uW for both at 160 MHz} 60 510 0 0 0.2 0.2 {}
T {Regeneration} -80 680 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 800 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {cross-coupled PMOS, twice the NMOS} 60 760 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 800 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {matches M3} 960 760 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 950 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {cross-coupled NMOS, small to keep the outputs light} 60 910 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 950 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {matches M5} 960 910 0 0 0.2 0.2 {}
T {Reset to ground while clk is low} -80 1080 0 0 0.35 0.35 {}
C {devices/nmos_lv.sym} 0 1200 0 0 {name=MR1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {small reset, the outputs rest low} 60 1160 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 1200 0 0 {name=MR2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {matches MR1} 960 1160 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 1350 0 0 {name=MR3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {clearing da and db removes memory of the last decision} 60 1310 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 1350 0 0 {name=MR4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {matches MR3} 960 1310 0 0 0.2 0.2 {}
T {NOR latch, holds while both outputs rest low} -80 1480 0 0 0.35 0.35 {}
C {devices/nmos_lv.sym} 0 1600 0 0 {name=MSA model=sg13_lv_nmos spiceprefix=X w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u}
T {reset from outb, a light gate on the latch output} 60 1560 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 1600 0 0 {name=MFA model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {feedback, minimum} 960 1560 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 1750 0 0 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {light gates on the latch outputs, which set the regeneration time} 60 1710 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 1750 0 0 {name=MPA2 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {in series with MPA1, same width} 960 1710 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 1900 0 0 {name=MSB model=sg13_lv_nmos spiceprefix=X w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u}
T {set from outa, matches MSA} 60 1860 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 1900 0 0 {name=MFB model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {matches MFA} 960 1860 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 2050 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {matches MPA1} 60 2010 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 2050 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
T {matches MPA2} 960 2010 0 0 0.2 0.2 {}
T {Outputs} -80 2180 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 2300 0 0 {name=MOP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {drives the controller input cell and its route} 60 2260 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 2300 0 0 {name=MON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {half of MOP} 960 2260 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 0 2450 0 0 {name=MOPB model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {same load on q as on qb keeps the latch symmetric} 60 2410 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 2450 0 0 {name=MONB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {half of MOPB} 960 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
T {route to the controller} 40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
T {route to the controller} 940 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 220 0 1 {name=l20 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 880 250 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 280 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 250 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l24 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 400 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 370 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l29 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 920 430 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 550 0 0 {name=l33 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 580 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 770 0 1 {name=l36 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} -20 800 0 0 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l38 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 800 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 770 0 1 {name=l40 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 800 0 0 {name=l41 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 830 0 1 {name=l42 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 920 800 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 1 {name=l44 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} -20 950 0 0 {name=l45 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 980 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 920 0 1 {name=l48 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 950 0 0 {name=l49 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 980 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 950 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l52 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l56 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l60 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l61 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l64 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l65 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l68 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l69 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l72 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l76 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l77 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l80 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1780 0 1 {name=l82 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l84 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l85 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l92 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l93 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2020 0 1 {name=l96 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 2050 0 0 {name=l97 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l98 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l100 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l104 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 2330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l108 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l109 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2420 0 1 {name=l112 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 880 2450 0 0 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 2480 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2450 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l116 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l118 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l119 sig_type=std_logic lab=vss}
