v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_comparator: two-stage open-loop comparator, NMOS input pair, OUT high when VTAP > VREF} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} 240 -100 0 0 {name=p4 lab=IB}
C {iopin.sym} 320 -100 0 0 {name=p5 lab=VREF}
C {iopin.sym} 400 -100 0 0 {name=p6 lab=VTAP}
C {iopin.sym} 480 -100 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB w=5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_MB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 100 0 1 {name=l_MB_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l_MB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l_MB_B sig_type=std_logic lab=VSS}
T {bias diode sinks IB (about 250 nA); MT and M6 copy it} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MT w=6u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 100 0 1 {name=l_MT_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 130 0 0 {name=l_MT_S sig_type=std_logic lab=ft}
C {lab_pin.sym} 320 100 0 0 {name=l_MT_B sig_type=std_logic lab=VSS}
T {tail 6/4, about 300 nA: slews d2 within 0.35 us extracted; VDS 0.2 V at the dip, ss -40 C} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M1 w=16u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_M1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 100 0 1 {name=l_M1_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 130 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 100 0 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {input pair, VREF side: 16/8 = 128 um2, offset sigma under 1 mV; weak inversion} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2 w=16u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_M2_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 100 0 1 {name=l_M2_G sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 920 130 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 100 0 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {input pair, VTAP side: same as M1} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M3 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l_M3_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 100 0 1 {name=l_M3_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 70 0 0 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l_M3_B sig_type=std_logic lab=VDD}
T {load mirror diode: 16/4, low VSG for headroom at 0.9 V, 64 um2 for offset} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M4 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l_M4_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 1480 100 0 1 {name=l_M4_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 1520 70 0 0 {name=l_M4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 100 0 0 {name=l_M4_B sig_type=std_logic lab=VDD}
T {load mirror output: same as M3} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l_M5_D sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 350 0 1 {name=l_M5_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 320 0 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l_M5_B sig_type=std_logic lab=VDD}
T {second stage: short, small gate on d2 for speed; W sets the trip near d1} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M6 w=5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l_M6_D sig_type=std_logic lab=o2}
C {lab_pin.sym} 280 350 0 1 {name=l_M6_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 380 0 0 {name=l_M6_S sig_type=std_logic lab=f6}
C {lab_pin.sym} 320 350 0 0 {name=l_M6_B sig_type=std_logic lab=VSS}
T {second stage sink 5/4, about 400 nA at high VDS} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MFT w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l_MFT_D sig_type=std_logic lab=ft}
C {lab_pin.sym} 580 350 0 1 {name=l_MFT_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 380 0 0 {name=l_MFT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l_MFT_B sig_type=std_logic lab=VSS}
T {EN foot of the tail: long MT leaks tens of nA at VGS=0 (ff, 125 C); minimum L leaks least here (halo), under 1 mV drop when on} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MF6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l_MF6_D sig_type=std_logic lab=f6}
C {lab_pin.sym} 880 350 0 1 {name=l_MF6_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 380 0 0 {name=l_MF6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 350 0 0 {name=l_MF6_B sig_type=std_logic lab=VSS}
T {EN foot of the second-stage sink, same reason as MFT} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=MIE1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 380 0 0 {name=l_MIE1_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 350 0 1 {name=l_MIE1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 320 0 0 {name=l_MIE1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 350 0 0 {name=l_MIE1_B sig_type=std_logic lab=VDD}
T {EN inverter, small} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MIE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l_MIE2_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 350 0 1 {name=l_MIE2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 380 0 0 {name=l_MIE2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 350 0 0 {name=l_MIE2_B sig_type=std_logic lab=VSS}
T {EN inverter, small} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MCB_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 600 0 1 {name=l_MCB_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l_MCB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_MCB_B sig_type=std_logic lab=VSS}
T {EN low: pulls the bias gate to VSS; minimum L leaks least at ff 125 C in this kit} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MCD w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l_MCD_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 600 0 1 {name=l_MCD_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 570 0 0 {name=l_MCD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l_MCD_B sig_type=std_logic lab=VDD}
T {EN low: pulls d2 to VDD so M5 is off; L=0.5u keeps leakage into d2 low} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MCO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MCO_D sig_type=std_logic lab=o2}
C {lab_pin.sym} 580 600 0 1 {name=l_MCO_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 630 0 0 {name=l_MCO_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MCO_B sig_type=std_logic lab=VSS}
T {EN low: pulls o2 low, so OUT is low} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l_MA1_D sig_type=std_logic lab=o3}
C {lab_pin.sym} 880 600 0 1 {name=l_MA1_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 570 0 0 {name=l_MA1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 600 0 0 {name=l_MA1_B sig_type=std_logic lab=VDD}
T {squaring inverter 1, PMOS L=0.5u limits crowbar current while o2 slews} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MA2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MA2_D sig_type=std_logic lab=o3}
C {lab_pin.sym} 1180 600 0 1 {name=l_MA2_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 630 0 0 {name=l_MA2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l_MA2_B sig_type=std_logic lab=VSS}
T {squaring inverter 1} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MA3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l_MA3_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 600 0 1 {name=l_MA3_G sig_type=std_logic lab=o3}
C {lab_pin.sym} 1520 570 0 0 {name=l_MA3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l_MA3_B sig_type=std_logic lab=VDD}
T {output inverter, minimum length, drives one CMOS gate} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l_MA4_D sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 850 0 1 {name=l_MA4_G sig_type=std_logic lab=o3}
C {lab_pin.sym} 20 880 0 0 {name=l_MA4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 850 0 0 {name=l_MA4_B sig_type=std_logic lab=VSS}
T {output inverter, minimum length} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MCT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l_MCT_D sig_type=std_logic lab=ft}
C {lab_pin.sym} 280 850 0 1 {name=l_MCT_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 880 0 0 {name=l_MCT_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 850 0 0 {name=l_MCT_B sig_type=std_logic lab=VSS}
T {EN low: joins ft to the tail, so MT has no VDS and MFT alone leaks; ft to VSS would let MT leak 0.1 uA at ff 125 C through the M1 follower} 360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MC6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l_MC6_D sig_type=std_logic lab=f6}
C {lab_pin.sym} 580 850 0 1 {name=l_MC6_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 880 0 0 {name=l_MC6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 850 0 0 {name=l_MC6_B sig_type=std_logic lab=VSS}
T {EN low: f6 to VSS; M6 has o2 at VSS too, so no leak} 660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=MC1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 880 0 0 {name=l_MC1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 850 0 1 {name=l_MC1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 820 0 0 {name=l_MC1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 850 0 0 {name=l_MC1_B sig_type=std_logic lab=VDD}
T {EN low: d1 to VDD, M3 and M4 off; d1 at VSS would turn M3 fully on. Mirrors MCD on d2} 960 890 0 0 0.2 0.2 {}
