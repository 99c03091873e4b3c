v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} -600 30 0 0 {name=p_vmid lab=vmid}
C {devices/iopin.sym} -600 60 0 0 {name=p_vcal lab=vcal}
C {devices/iopin.sym} -600 90 0 0 {name=p_vss lab=vss}
T {ladder} -40 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R0 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ladder1}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=R1 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 1 {name=l3 sig_type=std_logic lab=ladder1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l4 sig_type=std_logic lab=ladder2}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 140 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=R2 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l5 sig_type=std_logic lab=ladder2}
C {devices/lab_pin.sym} 0 350 0 1 {name=l6 sig_type=std_logic lab=ladder3}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 300 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=R3 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l7 sig_type=std_logic lab=ladder3}
C {devices/lab_pin.sym} 0 510 0 1 {name=l8 sig_type=std_logic lab=ladder4}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 460 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=R4 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l9 sig_type=std_logic lab=ladder4}
C {devices/lab_pin.sym} 0 670 0 1 {name=l10 sig_type=std_logic lab=vmid}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 620 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R5 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l11 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 0 830 0 1 {name=l12 sig_type=std_logic lab=vcal}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 780 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=R6 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 1 {name=l13 sig_type=std_logic lab=vcal}
C {devices/lab_pin.sym} 0 990 0 1 {name=l14 sig_type=std_logic lab=ladder7}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 940 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 1120 0 0 {name=R7 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l15 sig_type=std_logic lab=ladder7}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l16 sig_type=std_logic lab=ladder8}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 1100 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=R8 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l17 sig_type=std_logic lab=ladder8}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l18 sig_type=std_logic lab=ladder9}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 1260 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rhigh.sym} 0 1440 0 0 {name=R9 model=rhigh w=0.5u l=3.6u m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l19 sig_type=std_logic lab=ladder9}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit of about 11 kohm: 8 uA from VREF at tt, 12 uA at the low-resistance corner} 90 1420 0 0 0.15 0.15 {layer=8}
T {decoupling} 380 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cmid[7:0] model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 420 30 0 1 {name=l22 sig_type=std_logic lab=vss}
T {20 pF: the bridge-node resets move vmid by a few mV at most} 510 -20 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 160 0 0 {name=Ccal model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=vcal}
C {devices/lab_pin.sym} 420 190 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 pF: two top plates at each calibration reset} 510 140 0 0 0.15 0.15 {layer=8}
T {vmid and vcal from VREF} -600 -200 0 0 0.4 0.4 {layer=4}
