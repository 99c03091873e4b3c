v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -600 30 0 0 {name=p_sample lab=sample}
C {devices/opin.sym} -600 60 0 0 {name=p_top_rst lab=top_rst}
C {devices/opin.sym} -600 90 0 0 {name=p_hold lab=hold}
C {devices/iopin.sym} -600 120 0 0 {name=p_bp2 lab=bp2}
C {devices/iopin.sym} -600 150 0 0 {name=p_bp3 lab=bp3}
C {devices/iopin.sym} -600 180 0 0 {name=p_bp4 lab=bp4}
C {devices/iopin.sym} -600 210 0 0 {name=p_bp5 lab=bp5}
C {devices/iopin.sym} -600 240 0 0 {name=p_bp6 lab=bp6}
C {devices/iopin.sym} -600 270 0 0 {name=p_bp7 lab=bp7}
C {devices/iopin.sym} -600 300 0 0 {name=p_bp8 lab=bp8}
C {devices/iopin.sym} -600 330 0 0 {name=p_bp9 lab=bp9}
C {devices/iopin.sym} -600 360 0 0 {name=p_bp10 lab=bp10}
C {devices/iopin.sym} -600 390 0 0 {name=p_bp11 lab=bp11}
C {devices/iopin.sym} -600 420 0 0 {name=p_bp12 lab=bp12}
C {devices/iopin.sym} -600 450 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 480 0 0 {name=p_vss lab=vss}
T {phase chain} -40 -90 0 0 0.3 0.3 {layer=4}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MPs1 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage; drives the top_rst driver and the hold gate} 90 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 160 0 0 {name=MNs1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input stage; drives the top_rst driver and the hold gate} 90 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 320 0 0 {name=MPtr model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=top_rst}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {its falling edge is the sampling instant; drives both reset gates of this side, about 15 fF} 90 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 480 0 0 {name=MNtr model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=top_rst}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
T {its falling edge is the sampling instant; drives both reset gates of this side, about 15 fF} 90 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 640 0 0 {name=MPd1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=top_rst_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=top_rst}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {the fingers start to open one gate after the top plate} 90 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 800 0 0 {name=MNd1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=top_rst_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=top_rst}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {the fingers start to open one gate after the top plate} 90 780 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 960 0 0 {name=MPhs1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum: senses hold before the fingers close} 90 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 1120 0 0 {name=MNhs1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum: senses hold before the fingers close} 90 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 0 0 0 {name=MPhs2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=hold_sense}
C {devices/lab_pin.sym} 400 0 0 0 {name=l34 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds hold_sense against the kick from the on gate's drain} 510 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 160 0 0 {name=MNhs2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 440 130 0 1 {name=l37 sig_type=std_logic lab=hold_sense}
C {devices/lab_pin.sym} 400 160 0 0 {name=l38 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 440 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {holds hold_sense against the kick from the on gate's drain} 510 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 320 0 0 {name=MPona model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 290 0 1 {name=l41 sig_type=std_logic lab=on_1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l42 sig_type=std_logic lab=top_rst_b}
C {devices/lab_pin.sym} 440 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {fingers close only once hold is low; the NMOS set the turn-off delay} 510 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 480 0 0 {name=MPonb model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 450 0 1 {name=l45 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 400 480 0 0 {name=l46 sig_type=std_logic lab=hold_sense}
C {devices/lab_pin.sym} 440 510 0 1 {name=l47 sig_type=std_logic lab=on_1}
C {devices/lab_pin.sym} 440 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {fingers close only once hold is low; the NMOS set the turn-off delay} 510 460 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 640 0 0 {name=MNona model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 440 610 0 1 {name=l49 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 400 640 0 0 {name=l50 sig_type=std_logic lab=top_rst_b}
C {devices/lab_pin.sym} 440 670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {fingers close only once hold is low; the NMOS set the turn-off delay} 510 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 800 0 0 {name=MNonb model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 440 770 0 1 {name=l53 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 400 800 0 0 {name=l54 sig_type=std_logic lab=hold_sense}
C {devices/lab_pin.sym} 440 830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {fingers close only once hold is low; the NMOS set the turn-off delay} 510 780 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 960 0 0 {name=MPob model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 440 930 0 1 {name=l57 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 400 960 0 0 {name=l58 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 440 990 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 960 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the gate discharge and boost-cap switches, about 15 fF} 510 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 1120 0 0 {name=MNob model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l61 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l62 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives the gate discharge and boost-cap switches, about 15 fF} 510 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 0 0 0 {name=MPhxa model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l65 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {hold falls straight from sample and rises two gates after on_b, once the gate is down} 930 -20 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 160 0 0 {name=MPhxb model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 860 130 0 1 {name=l69 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 820 160 0 0 {name=l70 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 860 190 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 160 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {hold falls straight from sample and rises two gates after on_b, once the gate is down} 930 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 840 320 0 0 {name=MNhxa model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 860 290 0 1 {name=l73 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 820 320 0 0 {name=l74 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 860 350 0 1 {name=l75 sig_type=std_logic lab=hx_1}
C {devices/lab_pin.sym} 860 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {hold falls straight from sample and rises two gates after on_b, once the gate is down} 930 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 840 480 0 0 {name=MNhxb model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 860 450 0 1 {name=l77 sig_type=std_logic lab=hx_1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l78 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 860 510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {hold falls straight from sample and rises two gates after on_b, once the gate is down} 930 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 640 0 0 {name=MPho model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 860 610 0 1 {name=l81 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 640 0 0 {name=l82 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 860 670 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 640 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {drives eleven drivers and about 20 fF of row wiring} 930 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 840 800 0 0 {name=MNho model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 860 770 0 1 {name=l85 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 800 0 0 {name=l86 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 860 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drives eleven drivers and about 20 fF of row wiring} 930 780 0 0 0.15 0.15 {layer=8}
T {boost circuit} 1220 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=Cboost model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l89 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l90 sig_type=std_logic lab=boost_bot}
T {about 600 fF against some 100 fF on the gate, so the gate sits about 0.85 VDD above vin} 1350 -20 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 1260 160 0 0 {name=MPcharge model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l91 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l92 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l94 sig_type=std_logic lab=boost_top}
T {recharges the boost cap in hold and feeds most of the gate charge from VDD at track start, which keeps the current in MNbottom small; bulk on the highest node} 1350 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 320 0 0 {name=MNbottom model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l95 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l96 sig_type=std_logic lab=bottom_on}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l98 sig_type=std_logic lab=vss}
T {grounds the boost cap in hold and while the gate charges from it at track start, so boost_bot never dips below ground} 1350 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 1260 480 0 0 {name=MPgate model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l99 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l100 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l101 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l102 sig_type=std_logic lab=boost_top}
T {charges the gate in a few hundred ps; no larger, since the discharge must overcome it} 1350 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 1260 640 0 0 {name=MPctl model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l103 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l104 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l105 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l106 sig_type=std_logic lab=boost_top}
T {turns MPgate off once the gate falls; weaker than MNstart, which it fights at track start} 1350 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 800 0 0 {name=MNstart model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l107 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l108 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l109 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l110 sig_type=std_logic lab=vss}
T {starts MPgate at track start; must overcome MPctl at ss_cold} 1350 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 960 0 0 {name=MNkeep model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l111 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l112 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l113 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l114 sig_type=std_logic lab=vss}
T {keeps MPgate on as vin moves} 1350 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1260 1120 0 0 {name=MNin model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=l115 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l116 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=l117 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=l118 sig_type=std_logic lab=vss}
T {puts vin on the boost cap; its lag moves the finger Vgs by a few mV only} 1350 1100 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1680 0 0 0 {name=MNcasc model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l119 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l121 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l122 sig_type=std_logic lab=vss}
T {cascode: keeps the boosted gate off MNoff; sized with MNoff} 1770 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 1680 160 0 0 {name=MNoff model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l123 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l124 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l126 sig_type=std_logic lab=vss}
T {pulls the gate below vin within about 150 ps, against MPgate} 1770 140 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1680 320 0 0 {name=CWgate model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l127 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l128 sig_type=std_logic lab=vss}
T {gate line along the eleven fingers} 1770 300 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1680 480 0 0 {name=CWtop model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l129 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l130 sig_type=std_logic lab=vss}
T {boost cap top plate wiring} 1770 460 0 0 0.15 0.15 {layer=8}
T {fingers} 2060 -90 0 0 0.3 0.3 {layer=4}
C {devices/nmos_lv.sym} 2100 0 0 0 {name=MNfinger2 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 ad=2.04p as=2.72p pd=14.04u ps=18.72u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l131 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l132 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l133 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l134 sig_type=std_logic lab=vss}
T {C2, 24 units: 0.5 um per unit, the same tau for every bottom plate} 2190 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 160 0 0 {name=MNfinger3 model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l135 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l136 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l137 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l138 sig_type=std_logic lab=vss}
T {C3, 12 units: 0.5 um per unit, the same tau for every bottom plate} 2190 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 320 0 0 {name=MNfinger4 model=sg13_lv_nmos spiceprefix=X w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l139 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l140 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l141 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l142 sig_type=std_logic lab=vss}
T {C4, 7 units: 0.5 um per unit, the same tau for every bottom plate} 2190 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 480 0 0 {name=MNfinger5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l143 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l144 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l145 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l146 sig_type=std_logic lab=vss}
T {C5, 4 units: 0.5 um per unit, the same tau for every bottom plate} 2190 460 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 640 0 0 {name=MNfinger6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l147 sig_type=std_logic lab=bp6}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l148 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l149 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l150 sig_type=std_logic lab=vss}
T {C6, 2 units: 0.5 um per unit, the same tau for every bottom plate} 2190 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 800 0 0 {name=MNfinger7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l151 sig_type=std_logic lab=bp7}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l152 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l153 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l154 sig_type=std_logic lab=vss}
T {C7, 1 unit: 0.5 um per unit, the same tau for every bottom plate} 2190 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 960 0 0 {name=MNfinger8 model=sg13_lv_nmos spiceprefix=X w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l155 sig_type=std_logic lab=bp8}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l156 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l157 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l158 sig_type=std_logic lab=vss}
T {C8, 10 units: 0.5 um per unit, the same tau for every bottom plate} 2190 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2100 1120 0 0 {name=MNfinger9 model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l159 sig_type=std_logic lab=bp9}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l160 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l161 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l162 sig_type=std_logic lab=vss}
T {C9, 6 units: 0.5 um per unit, the same tau for every bottom plate} 2190 1100 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2520 0 0 0 {name=MNfinger10 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l163 sig_type=std_logic lab=bp10}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l164 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l165 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l166 sig_type=std_logic lab=vss}
T {C10, 4 units: 0.5 um per unit, the same tau for every bottom plate} 2610 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2520 160 0 0 {name=MNfinger11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l167 sig_type=std_logic lab=bp11}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l168 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l169 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2540 160 0 1 {name=l170 sig_type=std_logic lab=vss}
T {C11, 2 units: 0.5 um per unit, the same tau for every bottom plate} 2610 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2520 320 0 0 {name=MNfinger12 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l171 sig_type=std_logic lab=bp12}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l172 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l173 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l174 sig_type=std_logic lab=vss}
T {C12, 1 unit: 0.5 um per unit, the same tau for every bottom plate} 2610 300 0 0 0.15 0.15 {layer=8}
T {boost release} 2900 -90 0 0 0.3 0.3 {layer=4}
C {devices/pmos_lv.sym} 2940 0 0 0 {name=MPdl1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l200 sig_type=std_logic lab=on_d1}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l201 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {slow stage: a minimum NMOS discharges 50 fF, so the delay follows the MOS corner as the gate charge does} 3030 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2940 160 0 0 {name=MNdl1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 2960 130 0 1 {name=l204 sig_type=std_logic lab=on_d1}
C {devices/lab_pin.sym} 2920 160 0 0 {name=l205 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2960 190 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 160 0 1 {name=l207 sig_type=std_logic lab=vss}
T {slow stage: a minimum NMOS discharges 50 fF, so the delay follows the MOS corner as the gate charge does} 3030 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 2940 320 0 0 {name=MPdl2 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l208 sig_type=std_logic lab=on_d2}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l209 sig_type=std_logic lab=on_d1}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {squares the slow edge} 3030 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2940 480 0 0 {name=MNdl2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l212 sig_type=std_logic lab=on_d2}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l213 sig_type=std_logic lab=on_d1}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l215 sig_type=std_logic lab=vss}
T {squares the slow edge} 3030 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 2940 640 0 0 {name=MPdl3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 2960 610 0 1 {name=l216 sig_type=std_logic lab=on_d3}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l217 sig_type=std_logic lab=on_d2}
C {devices/lab_pin.sym} 2960 670 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 640 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {slow stage: a minimum NMOS discharges 50 fF, so the delay follows the MOS corner as the gate charge does} 3030 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2940 800 0 0 {name=MNdl3 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l220 sig_type=std_logic lab=on_d3}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l221 sig_type=std_logic lab=on_d2}
C {devices/lab_pin.sym} 2960 830 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 800 0 1 {name=l223 sig_type=std_logic lab=vss}
T {slow stage: a minimum NMOS discharges 50 fF, so the delay follows the MOS corner as the gate charge does} 3030 780 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 2940 960 0 0 {name=MPdl4 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l224 sig_type=std_logic lab=on_late}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l225 sig_type=std_logic lab=on_d3}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {squares the slow edge} 3030 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 2940 1120 0 0 {name=MNdl4 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 2960 1090 0 1 {name=l228 sig_type=std_logic lab=on_late}
C {devices/lab_pin.sym} 2920 1120 0 0 {name=l229 sig_type=std_logic lab=on_d3}
C {devices/lab_pin.sym} 2960 1150 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 1120 0 1 {name=l231 sig_type=std_logic lab=vss}
T {squares the slow edge} 3030 1100 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2940 1280 0 0 {name=Cdl1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1250 0 1 {name=l232 sig_type=std_logic lab=on_d1}
C {devices/lab_pin.sym} 2940 1310 0 1 {name=l233 sig_type=std_logic lab=vss}
T {about 50 fF of delay load} 3030 1260 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2940 1440 0 0 {name=Cdl2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1410 0 1 {name=l234 sig_type=std_logic lab=on_d3}
C {devices/lab_pin.sym} 2940 1470 0 1 {name=l235 sig_type=std_logic lab=vss}
T {about 50 fF of delay load} 3030 1420 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 0 0 0 {name=MPbo1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l236 sig_type=std_logic lab=bottom_on}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l237 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l239 sig_type=std_logic lab=vdd}
T {bottom_on falls once on_late is up, and rises at once when on falls} 3450 -20 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 3360 160 0 0 {name=MPbo2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 3380 130 0 1 {name=l240 sig_type=std_logic lab=bottom_on}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l241 sig_type=std_logic lab=on_late}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l243 sig_type=std_logic lab=vdd}
T {bottom_on falls once on_late is up, and rises at once when on falls} 3450 140 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3360 320 0 0 {name=MNbo1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 3380 290 0 1 {name=l244 sig_type=std_logic lab=bottom_on}
C {devices/lab_pin.sym} 3340 320 0 0 {name=l245 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l246 sig_type=std_logic lab=bo_1}
C {devices/lab_pin.sym} 3380 320 0 1 {name=l247 sig_type=std_logic lab=vss}
T {bottom_on falls once on_late is up, and rises at once when on falls} 3450 300 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 3360 480 0 0 {name=MNbo2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l248 sig_type=std_logic lab=bo_1}
C {devices/lab_pin.sym} 3340 480 0 0 {name=l249 sig_type=std_logic lab=on_late}
C {devices/lab_pin.sym} 3380 510 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 480 0 1 {name=l251 sig_type=std_logic lab=vss}
T {bottom_on falls once on_late is up, and rises at once when on falls} 3450 460 0 0 0.15 0.15 {layer=8}
T {Bootstrapped bottom-plate sampler, one side} -600 -200 0 0 0.4 0.4 {layer=4}
