v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -120 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vss}
T {Constant-gm core} -80 -120 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
T {unit of the preamp tail, which copies its W/L} 60 -40 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 0 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u}
T {same unit as MP1, diode for vbp} 960 -40 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 150 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u}
T {unit of the bleed, 1.65 uA at tt. Long and wide for the bleed's matching} 60 110 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 150 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=3.2u l=2u ng=4 ad=0.608p as=0.848p pd=4.72u ps=6.92u}
T {four MN1 units, K = 4} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 model=rppd spiceprefix=X w=1e-6 l=220e-6 body=vss b=0 m=1}
T {about 57 kohm. rppd for its small spread over corners, so the fast corner does not double the tail when hot} 40 260 0 0 0.2 0.2 {}
T {Start-up} -80 430 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 0 550 0 0 {name=R2 model=rhigh spiceprefix=X w=0.5e-6 l=600e-6 body=vss b=0 m=1}
T {about 1.8 Mohm, 0.6 uA standing current} 40 510 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 550 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u}
T {one MN1 unit, so su stays high until vbn is near its final value} 960 510 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 700 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {long for a low threshold and wide to pull vbp down against the tail gate} 60 660 0 0 0.2 0.2 {}
T {Routes to the preamp} -80 830 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 0 950 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
T {bias line to the preamp tail} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 950 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
T {bias line to the bleeds} 940 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 120 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 150 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 180 0 1 {name=l19 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 920 150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 520 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 580 0 1 {name=l24 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 920 520 0 1 {name=l25 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 880 550 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 580 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l30 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 920 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 980 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 920 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 900 980 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Decoupling} -80 1080 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 1200 0 0 {name=MCD model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u}
T {about 0.85 pF from vbp to vdd against the hold step, which lifts the tail node and kicks vbp through the tail device. Twice this takes the start-up to 1.9 us at ss_cold} 60 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l40 sig_type=std_logic lab=vdd}
