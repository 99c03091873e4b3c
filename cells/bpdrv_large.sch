v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p_bit lab=bit}
C {devices/ipin.sym} -600 30 0 0 {name=p_hold lab=hold}
C {devices/opin.sym} -600 60 0 0 {name=p_gp lab=gp}
C {devices/opin.sym} -600 90 0 0 {name=p_gn lab=gn}
C {devices/iopin.sym} -600 120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 150 0 0 {name=p_vss lab=vss}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MPbitb model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum: one gate input} 90 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 160 0 0 {name=MNbitb model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum: one gate input} 90 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 320 0 0 {name=MPgnba model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {gn rises only after gp is high} 90 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 480 0 0 {name=MPgnbb model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {gn rises only after gp is high} 90 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 0 640 0 0 {name=MPgnbc model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {gn rises only after gp is high} 90 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 800 0 0 {name=MNgnba model=sg13_lv_nmos spiceprefix=X w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=gnb_1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gn rises only after gp is high} 90 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 960 0 0 {name=MNgnbb model=sg13_lv_nmos spiceprefix=X w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=gnb_1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=gnb_2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vss}
T {gn rises only after gp is high} 90 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 0 1120 0 0 {name=MNgnbc model=sg13_lv_nmos spiceprefix=X w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=gnb_2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {gn rises only after gp is high} 90 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 0 0 0 {name=MPgn model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l34 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {drives the NMOS switch gate, up to 1.92 um for C2, C3 and C8} 510 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 160 0 0 {name=MNgn model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u}
C {devices/lab_pin.sym} 440 130 0 1 {name=l37 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 160 0 0 {name=l38 sig_type=std_logic lab=gn_b}
C {devices/lab_pin.sym} 440 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {drives the NMOS switch gate, up to 1.92 um for C2, C3 and C8} 510 140 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 320 0 0 {name=MPgpa model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 290 0 1 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 320 0 0 {name=l42 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 440 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 300 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 480 0 0 {name=MPgpb model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 450 0 1 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 480 0 0 {name=l46 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} 440 510 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 460 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 420 640 0 0 {name=MPgpc model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 440 610 0 1 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 640 0 0 {name=l50 sig_type=std_logic lab=gn_sense_b}
C {devices/lab_pin.sym} 440 670 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 620 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 800 0 0 {name=MNgpa model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 440 770 0 1 {name=l53 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 800 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 440 830 0 1 {name=l55 sig_type=std_logic lab=gp_1}
C {devices/lab_pin.sym} 440 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 780 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 960 0 0 {name=MNgpb model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 440 930 0 1 {name=l57 sig_type=std_logic lab=gp_1}
C {devices/lab_pin.sym} 400 960 0 0 {name=l58 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} 440 990 0 1 {name=l59 sig_type=std_logic lab=gp_2}
C {devices/lab_pin.sym} 440 960 0 1 {name=l60 sig_type=std_logic lab=vss}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 940 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 420 1120 0 0 {name=MNgpc model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l61 sig_type=std_logic lab=gp_2}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l62 sig_type=std_logic lab=gn_sense_b}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives the PMOS switch gate, up to 5.76 um for C2, C3 and C8; falls only once gn is sensed low} 510 1100 0 0 0.15 0.15 {layer=8}
C {devices/pmos_lv.sym} 840 0 0 0 {name=MPgs model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l300 sig_type=std_logic lab=gn_sense_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l301 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {weak PMOS: gn_sense_b rises only once gn is below about 0.35 V, so the PMOS switch waits for the NMOS to be off} 930 -20 0 0 0.15 0.15 {layer=8}
C {devices/nmos_lv.sym} 840 160 0 0 {name=MNgs model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 860 130 0 1 {name=l304 sig_type=std_logic lab=gn_sense_b}
C {devices/lab_pin.sym} 820 160 0 0 {name=l305 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 190 0 1 {name=l306 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 160 0 1 {name=l307 sig_type=std_logic lab=vss}
T {weak PMOS: gn_sense_b rises only once gn is below about 0.35 V, so the PMOS switch waits for the NMOS to be off} 930 140 0 0 0.15 0.15 {layer=8}
T {Bottom-plate switch driver, break-before-make, large} -600 -200 0 0 0.4 0.4 {layer=4}
