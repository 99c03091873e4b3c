v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 40 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 80 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=vss}
T {Tail} -80 -120 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 0 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X w=75u l=1u ng=25 ad=14.7p as=14.7p pd=87.8u ps=87.8u}
T {25 bias units, 41 uA at tt. Weak inversion keeps VSD above 0.12 V at ss_cold} 60 -40 0 0 0.2 0.2 {}
T {Input pair} -80 130 0 0 0.35 0.35 {}
C {devices/pmos_lv.sym} 0 250 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u}
T {L = 0.5 um gives the lowest PMOS threshold, W gives gm/Id near 17} 60 210 0 0 0.2 0.2 {}
C {devices/pmos_lv.sym} 900 250 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u}
T {matches M1. Bulks on vdd: the body effect lifts the tail and leaves room for the diode} 960 210 0 0 0.2 0.2 {}
T {Loads} -80 380 0 0 0.35 0.35 {}
C {devices/nmos_lv.sym} 0 500 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
T {diode, long and narrow so its VGS keeps the bleed saturated when hot and barely moves with temperature} 60 460 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 500 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u}
T {matches MD1} 960 460 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 0 650 0 0 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=8.8u l=2u ng=11 ad=1.792p as=1.792p pd=14.08u ps=14.08u}
T {bleed, eleven bias units, takes about 86 % of the branch for a gain of 5.9 at tt, which shrinks the latch's part of the offset and noise. Units of 0.8/2 um for matching} 60 610 0 0 0.2 0.2 {}
C {devices/nmos_lv.sym} 900 650 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=8.8u l=2u ng=11 ad=1.792p as=1.792p pd=14.08u ps=14.08u}
T {matches MB1, unit fingers keep the ratio to the tail over corners} 960 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 220 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 250 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 280 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 470 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 500 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 530 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 650 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 680 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 620 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 650 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 680 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 650 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Output capacitors} -80 780 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CL1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
T {about 10 fF. With the diodes it sets the pole at 1.6 ns at ss_hot and so the noise bandwidth. The equaliser clears what the slow output would remember} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CL2 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
T {matches CL1} 940 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 930 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 870 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 930 0 1 {name=l40 sig_type=std_logic lab=vss}
