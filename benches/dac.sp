* Ligaro DAC core, extracted: the four DC inputs' switching patterns and each capacitor's weight

* timing
.param tsample = 5n
.param thold = {tsample + 1n}
.param tfirst = {tsample + 5n}
.param tstep = 6n
.param tline = {tfirst + 11*tstep}
.param tweigh = 20n
.param tsettle = 9.5n
.param tstop_weights = {tfirst + 22*tweigh}

* differential input in volts; each switching time, and the time it is undone (2 s is never)
.param vcm = 0.5
.param vdiff = 0
.param tp2=1 tp3=1 tp4=1 tp5=1 tp6=1 tp7=1 tp8=1 tp9=1 tp10=1 tp11=1 tp12=1
.param rp2=2 rp3=2 rp4=2 rp5=2 rp6=2 rp7=2 rp8=2 rp9=2 rp10=2 rp11=2 rp12=2
.param tn2=1 tn3=1 tn4=1 tn5=1 tn6=1 tn7=1 tn8=1 tn9=1 tn10=1 tn11=1 tn12=1
.param rn2=2 rn3=2 rn4=2 rn5=2 rn6=2 rn7=2 rn8=2 rn9=2 rn10=2 rn11=2 rn12=2

* supplies; VREF comes through 10 ohm onto 11 pF of decoupling, as in the macro
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
XCref1 vref 0 cap_cmim w=35u l=35u
XCref2 vref 0 cap_cmim w=35u l=35u
XCref3 vref 0 cap_cmim w=35u l=35u
XCref4 vref 0 cap_cmim w=35u l=35u
XCref5 vref 0 cap_cmim w=35u l=35u
XCref6 vref 0 cap_cmim w=35u l=35u
vmid_src vmid_src 0 {vref/2}
rmid vmid_src vmid 100
vcal_src vcal_src 0 {0.4*vref}
rcal vcal_src vcal 100

* inputs through 100 ohm per side
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
rinp inp_src inp 100
rinn inn_src inn 100

* top-plate and bridge resets open at the sampling instant; the calibration reset stays off
vrst rst_src 0 pwl(0 {vdd} {tsample} {vdd} {tsample+100p} 0)
rrst_p rst_src top_rst_p 100
rrst_n rst_src top_rst_n 100
vcalrst cal_src 0 0
rcalrst cal_src cal_reset 100

* The bench's track switches stand in for the bootstrapped fingers. They open after the top plates,
* so their charge lands on bottom plates that VREF then sets, and the held charge does not see it.
vtrack track_src 0 pwl(0 {vdd} {tsample+500p} {vdd} {tsample+600p} 0)
vtrack_b track_b_src 0 pwl(0 0 {tsample+500p} 0 {tsample+600p} {vdd})
rtrack track_src track 100
rtrack_b track_b_src track_b 100
XMtn_p2 bp_p2 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p2 bp_p2 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p3 bp_p3 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p3 bp_p3 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p4 bp_p4 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p4 bp_p4 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p5 bp_p5 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p5 bp_p5 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p6 bp_p6 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p6 bp_p6 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p7 bp_p7 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p7 bp_p7 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p8 bp_p8 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p8 bp_p8 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p9 bp_p9 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p9 bp_p9 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p10 bp_p10 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p10 bp_p10 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p11 bp_p11 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p11 bp_p11 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_p12 bp_p12 track inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_p12 bp_p12 track_b inp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n2 bp_n2 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n2 bp_n2 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n3 bp_n3 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n3 bp_n3 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n4 bp_n4 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n4 bp_n4 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n5 bp_n5 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n5 bp_n5 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n6 bp_n6 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n6 bp_n6 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n7 bp_n7 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n7 bp_n7 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n8 bp_n8 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n8 bp_n8 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n9 bp_n9 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n9 bp_n9 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n10 bp_n10 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n10 bp_n10 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n11 bp_n11 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n11 bp_n11 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u
XMtn_n12 bp_n12 track inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=8.38u ps=8.38u
XMtp_n12 bp_n12 track_b inn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=1.52p as=1.52p pd=16.38u ps=16.38u

* bottom-plate gate drives, as bpdrv gives them: both off in track, VREF from hold, then PMOS off
* and NMOS on 300 ps later when the bit is set; 100 ps edges through 100 ohm
vgp_p2 gp_p2_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp2} 0 {tp2+100p} {vdd} {rp2+300p} {vdd} {rp2+400p} 0)
vgn_p2 gn_p2_src 0 pwl(0 0 {tp2+300p} 0 {tp2+400p} {vdd} {rp2} {vdd} {rp2+100p} 0)
rgp_p2 gp_p2_src gp_p2 100
rgn_p2 gn_p2_src gn_p2 100
vgp_p3 gp_p3_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp3} 0 {tp3+100p} {vdd} {rp3+300p} {vdd} {rp3+400p} 0)
vgn_p3 gn_p3_src 0 pwl(0 0 {tp3+300p} 0 {tp3+400p} {vdd} {rp3} {vdd} {rp3+100p} 0)
rgp_p3 gp_p3_src gp_p3 100
rgn_p3 gn_p3_src gn_p3 100
vgp_p4 gp_p4_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp4} 0 {tp4+100p} {vdd} {rp4+300p} {vdd} {rp4+400p} 0)
vgn_p4 gn_p4_src 0 pwl(0 0 {tp4+300p} 0 {tp4+400p} {vdd} {rp4} {vdd} {rp4+100p} 0)
rgp_p4 gp_p4_src gp_p4 100
rgn_p4 gn_p4_src gn_p4 100
vgp_p5 gp_p5_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp5} 0 {tp5+100p} {vdd} {rp5+300p} {vdd} {rp5+400p} 0)
vgn_p5 gn_p5_src 0 pwl(0 0 {tp5+300p} 0 {tp5+400p} {vdd} {rp5} {vdd} {rp5+100p} 0)
rgp_p5 gp_p5_src gp_p5 100
rgn_p5 gn_p5_src gn_p5 100
vgp_p6 gp_p6_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp6} 0 {tp6+100p} {vdd} {rp6+300p} {vdd} {rp6+400p} 0)
vgn_p6 gn_p6_src 0 pwl(0 0 {tp6+300p} 0 {tp6+400p} {vdd} {rp6} {vdd} {rp6+100p} 0)
rgp_p6 gp_p6_src gp_p6 100
rgn_p6 gn_p6_src gn_p6 100
vgp_p7 gp_p7_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp7} 0 {tp7+100p} {vdd} {rp7+300p} {vdd} {rp7+400p} 0)
vgn_p7 gn_p7_src 0 pwl(0 0 {tp7+300p} 0 {tp7+400p} {vdd} {rp7} {vdd} {rp7+100p} 0)
rgp_p7 gp_p7_src gp_p7 100
rgn_p7 gn_p7_src gn_p7 100
vgp_p8 gp_p8_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp8} 0 {tp8+100p} {vdd} {rp8+300p} {vdd} {rp8+400p} 0)
vgn_p8 gn_p8_src 0 pwl(0 0 {tp8+300p} 0 {tp8+400p} {vdd} {rp8} {vdd} {rp8+100p} 0)
rgp_p8 gp_p8_src gp_p8 100
rgn_p8 gn_p8_src gn_p8 100
vgp_p9 gp_p9_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp9} 0 {tp9+100p} {vdd} {rp9+300p} {vdd} {rp9+400p} 0)
vgn_p9 gn_p9_src 0 pwl(0 0 {tp9+300p} 0 {tp9+400p} {vdd} {rp9} {vdd} {rp9+100p} 0)
rgp_p9 gp_p9_src gp_p9 100
rgn_p9 gn_p9_src gn_p9 100
vgp_p10 gp_p10_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp10} 0 {tp10+100p} {vdd} {rp10+300p} {vdd} {rp10+400p} 0)
vgn_p10 gn_p10_src 0 pwl(0 0 {tp10+300p} 0 {tp10+400p} {vdd} {rp10} {vdd} {rp10+100p} 0)
rgp_p10 gp_p10_src gp_p10 100
rgn_p10 gn_p10_src gn_p10 100
vgp_p11 gp_p11_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp11} 0 {tp11+100p} {vdd} {rp11+300p} {vdd} {rp11+400p} 0)
vgn_p11 gn_p11_src 0 pwl(0 0 {tp11+300p} 0 {tp11+400p} {vdd} {rp11} {vdd} {rp11+100p} 0)
rgp_p11 gp_p11_src gp_p11 100
rgn_p11 gn_p11_src gn_p11 100
vgp_p12 gp_p12_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tp12} 0 {tp12+100p} {vdd} {rp12+300p} {vdd} {rp12+400p} 0)
vgn_p12 gn_p12_src 0 pwl(0 0 {tp12+300p} 0 {tp12+400p} {vdd} {rp12} {vdd} {rp12+100p} 0)
rgp_p12 gp_p12_src gp_p12 100
rgn_p12 gn_p12_src gn_p12 100
vgp_n2 gp_n2_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn2} 0 {tn2+100p} {vdd} {rn2+300p} {vdd} {rn2+400p} 0)
vgn_n2 gn_n2_src 0 pwl(0 0 {tn2+300p} 0 {tn2+400p} {vdd} {rn2} {vdd} {rn2+100p} 0)
rgp_n2 gp_n2_src gp_n2 100
rgn_n2 gn_n2_src gn_n2 100
vgp_n3 gp_n3_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn3} 0 {tn3+100p} {vdd} {rn3+300p} {vdd} {rn3+400p} 0)
vgn_n3 gn_n3_src 0 pwl(0 0 {tn3+300p} 0 {tn3+400p} {vdd} {rn3} {vdd} {rn3+100p} 0)
rgp_n3 gp_n3_src gp_n3 100
rgn_n3 gn_n3_src gn_n3 100
vgp_n4 gp_n4_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn4} 0 {tn4+100p} {vdd} {rn4+300p} {vdd} {rn4+400p} 0)
vgn_n4 gn_n4_src 0 pwl(0 0 {tn4+300p} 0 {tn4+400p} {vdd} {rn4} {vdd} {rn4+100p} 0)
rgp_n4 gp_n4_src gp_n4 100
rgn_n4 gn_n4_src gn_n4 100
vgp_n5 gp_n5_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn5} 0 {tn5+100p} {vdd} {rn5+300p} {vdd} {rn5+400p} 0)
vgn_n5 gn_n5_src 0 pwl(0 0 {tn5+300p} 0 {tn5+400p} {vdd} {rn5} {vdd} {rn5+100p} 0)
rgp_n5 gp_n5_src gp_n5 100
rgn_n5 gn_n5_src gn_n5 100
vgp_n6 gp_n6_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn6} 0 {tn6+100p} {vdd} {rn6+300p} {vdd} {rn6+400p} 0)
vgn_n6 gn_n6_src 0 pwl(0 0 {tn6+300p} 0 {tn6+400p} {vdd} {rn6} {vdd} {rn6+100p} 0)
rgp_n6 gp_n6_src gp_n6 100
rgn_n6 gn_n6_src gn_n6 100
vgp_n7 gp_n7_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn7} 0 {tn7+100p} {vdd} {rn7+300p} {vdd} {rn7+400p} 0)
vgn_n7 gn_n7_src 0 pwl(0 0 {tn7+300p} 0 {tn7+400p} {vdd} {rn7} {vdd} {rn7+100p} 0)
rgp_n7 gp_n7_src gp_n7 100
rgn_n7 gn_n7_src gn_n7 100
vgp_n8 gp_n8_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn8} 0 {tn8+100p} {vdd} {rn8+300p} {vdd} {rn8+400p} 0)
vgn_n8 gn_n8_src 0 pwl(0 0 {tn8+300p} 0 {tn8+400p} {vdd} {rn8} {vdd} {rn8+100p} 0)
rgp_n8 gp_n8_src gp_n8 100
rgn_n8 gn_n8_src gn_n8 100
vgp_n9 gp_n9_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn9} 0 {tn9+100p} {vdd} {rn9+300p} {vdd} {rn9+400p} 0)
vgn_n9 gn_n9_src 0 pwl(0 0 {tn9+300p} 0 {tn9+400p} {vdd} {rn9} {vdd} {rn9+100p} 0)
rgp_n9 gp_n9_src gp_n9 100
rgn_n9 gn_n9_src gn_n9 100
vgp_n10 gp_n10_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn10} 0 {tn10+100p} {vdd} {rn10+300p} {vdd} {rn10+400p} 0)
vgn_n10 gn_n10_src 0 pwl(0 0 {tn10+300p} 0 {tn10+400p} {vdd} {rn10} {vdd} {rn10+100p} 0)
rgp_n10 gp_n10_src gp_n10 100
rgn_n10 gn_n10_src gn_n10 100
vgp_n11 gp_n11_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn11} 0 {tn11+100p} {vdd} {rn11+300p} {vdd} {rn11+400p} 0)
vgn_n11 gn_n11_src 0 pwl(0 0 {tn11+300p} 0 {tn11+400p} {vdd} {rn11} {vdd} {rn11+100p} 0)
rgp_n11 gp_n11_src gp_n11 100
rgn_n11 gn_n11_src gn_n11 100
vgp_n12 gp_n12_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0 {tn12} 0 {tn12+100p} {vdd} {rn12+300p} {vdd} {rn12+400p} 0)
vgn_n12 gn_n12_src 0 pwl(0 0 {tn12+300p} 0 {tn12+400p} {vdd} {rn12} {vdd} {rn12+100p} 0)
rgp_n12 gp_n12_src gp_n12 100
rgn_n12 gn_n12_src gn_n12 100

* the comparator's input pair as the top plates' load, at its tail and output common mode
.param load_tail = {vdd - 0.25}
.param load_out = 0.35
vtail tail 0 {load_tail}
vpre_out pre_out 0 {load_out}
XMload_p pre_out top_p tail tail sg13_lv_pmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
XMload_n pre_out top_n tail tail sg13_lv_pmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u

xdac top_p top_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12
+ gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12
+ gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12
+ gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12
+ top_rst_p top_rst_n cal_reset vmid vcal vref vdd 0 cdac

.save v(top_p) v(top_n) v(xdac.bridge_p) v(xdac.bridge_n)

.csparam tfirst_cs = {tfirst}
.csparam tstep_cs = {tstep}
.csparam tline_cs = {tline}
.csparam tweigh_cs = {tweigh}
.csparam tsettle_cs = {tsettle}
.csparam tstop_weights_cs = {tstop_weights}
.csparam vref_cs = {vref}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let unset = -1e9
let failed = 0

* nominal weights of C2..C12 in LSB, and the four inputs in volts; each pattern's nominal value is
* the sum of its eleven signed weights, and its code adds the twelfth decision's quarter
compose weights values 240 120 70 40 20 10 5 3 2 1 0.5
let count = 4
let inputs = vector(count)
let inputs[0] = -0.9
let inputs[1] = -0.3
let inputs[2] = 0.3
let inputs[3] = 0.9
let nominal = vector(count)
let codes = vector(count)
let sampled = vector(count)
let final = vector(count)
let spare_step = vector(count)
let step_v = vector(22)
let step_side = vector(22)
let step_bit = vector(22)

* held difference top_n - top_p once every bottom plate is at VREF, and after the pattern
let point = 0
while point < count
  let vdiff = inputs[point]
  alterparam vdiff = $&vdiff

  * nominal search: a positive residue means top_n is higher, so side n switches
  let residue = vdiff*512/vref_cs
  let estimate = 0
  let k = 0
  foreach bit 2 3 4 5 6 7 8 9 10 11 12
    let t = tfirst_cs + k*tstep_cs
    let spare = 1 + (k eq 10)*(tline_cs - 1)
    if residue > 0
      alterparam tn$bit = $&t
      alterparam tp$bit = $&spare
      let residue = residue - weights[k]
      let estimate = estimate + weights[k]
    else
      alterparam tp$bit = $&t
      alterparam tn$bit = $&spare
      let residue = residue + weights[k]
      let estimate = estimate - weights[k]
    end
    alterparam rp$bit = 2
    alterparam rn$bit = 2
    let k = k + 1
  end
  let nominal[point] = estimate
  if residue > 0
    let estimate = estimate + 0.25
  else
    let estimate = estimate - 0.25
  end
  let codes[point] = floor(estimate + 512)

  * The C12 left at VREF then steps too, which gives the top-plate LSB where the residue is read.
  reset
  let t_stop = tline_cs + tstep_cs
  tran 20p $&t_stop
  let t_sampled = tfirst_cs - 0.5n
  let t_final = tline_cs - 0.2n
  let t_scale = t_stop - 0.2n
  let sampled_p = unset
  let sampled_n = unset
  let final_p = unset
  let final_n = unset
  let scale_p = unset
  let scale_n = unset
  meas tran sampled_p find v(top_p) at=$&t_sampled
  meas tran sampled_n find v(top_n) at=$&t_sampled
  meas tran final_p find v(top_p) at=$&t_final
  meas tran final_n find v(top_n) at=$&t_final
  meas tran scale_p find v(top_p) at=$&t_scale
  meas tran scale_n find v(top_n) at=$&t_scale
  let failed = failed + (sampled_p eq unset) + (sampled_n eq unset) + (final_p eq unset) + (final_n eq unset)
  let failed = failed + (scale_p eq unset) + (scale_n eq unset)
  let sampled[point] = sampled_n - sampled_p
  let final[point] = final_n - final_p
  let spare_step[point] = abs((scale_n - scale_p) - (final_n - final_p))
  let point = point + 1
end

* weights: at mid-scale each capacitor in turn goes to ground and back, side n first, then side p.
* The input pair is biased off here, because its gate capacitance follows the large steps of the
* MSB capacitors and would bend their weights, while the converter decides on charge at equal loads.
alterparam vdiff = 0
alterparam load_tail = 0
alterparam load_out = 0
let k = 0
foreach side n p
  foreach bit 2 3 4 5 6 7 8 9 10 11 12
    let t = tfirst_cs + k*tweigh_cs
    let r = t + tweigh_cs/2
    alterparam t$side$bit = $&t
    alterparam r$side$bit = $&r
    let k = k + 1
  end
end
reset
tran 20p $&tstop_weights_cs
let k = 0
foreach side n p
  foreach bit 2 3 4 5 6 7 8 9 10 11 12
    let t_before = tfirst_cs + k*tweigh_cs - 0.5n
    let t_after = tfirst_cs + k*tweigh_cs + tsettle_cs
    let before_p = unset
    let before_n = unset
    let after_p = unset
    let after_n = unset
    meas tran before_p find v(top_p) at=$&t_before
    meas tran before_n find v(top_n) at=$&t_before
    meas tran after_p find v(top_p) at=$&t_after
    meas tran after_n find v(top_n) at=$&t_after
    let failed = failed + (before_p eq unset) + (before_n eq unset) + (after_p eq unset) + (after_n eq unset)
    let step_v[k] = (before_n - before_p) - (after_n - after_p)
    let step_bit[k] = $bit
    let step_side[k] = k ge 11
    let k = k + 1
  end
end

if failed > 0
  echo "dac: $&failed measurements did not run"
  quit 1
end

* The post script fits the line and turns steps into weights. A plot of its own keeps the files
* free of the transient's time scale; the first vector of each file is its row number.
setplot new
let row = vector(count)
let input_v = const.inputs
let pattern_lsb = const.nominal
let code = const.codes
let sampled_v = const.sampled
let final_v = const.final
let c12_step_v = const.spare_step
let vref_v = row*0 + const.vref_cs
wrdata dac_points.txt row input_v pattern_lsb code sampled_v final_v c12_step_v vref_v
let row = vector(22)
let side = const.step_side
let bit = const.step_bit
let step = const.step_v
wrdata dac_steps.txt row side bit step
print const.codes
.endc
.end
