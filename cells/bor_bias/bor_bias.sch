v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_bias: beta multiplier, triode degeneration gated from a loop-fed diode} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} 480 -100 0 0 {name=p7 lab=RET_EN}
C {iopin.sym} 240 -100 0 0 {name=p4 lab=IB_REF}
C {iopin.sym} 320 -100 0 0 {name=p5 lab=IB_COMP}
C {iopin.sym} 400 -100 0 0 {name=p6 lab=IB_HOLD}
C {iopin.sym} 560 -100 0 0 {name=p8 lab=IB_RET}
T {PAIR} -100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_M1A_D sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 100 0 1 {name=l_M1A_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 130 0 0 {name=l_M1A_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l_M1A_B sig_type=std_logic lab=VSS}
T {unit, 32 um2} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1B w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_M1B_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 280 100 0 1 {name=l_M1B_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 130 0 0 {name=l_M1B_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l_M1B_B sig_type=std_logic lab=VSS}
T {unit} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2A w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_M2A_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 100 0 1 {name=l_M2A_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 130 0 0 {name=l_M2A_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 100 0 0 {name=l_M2A_B sig_type=std_logic lab=VSS}
T {K = 8: sixteen units} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2B w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_M2B_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 100 0 1 {name=l_M2B_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 920 130 0 0 {name=l_M2B_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 100 0 0 {name=l_M2B_B sig_type=std_logic lab=VSS}
T {unit} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M2C w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l_M2C_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 100 0 1 {name=l_M2C_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 130 0 0 {name=l_M2C_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 100 0 0 {name=l_M2C_B sig_type=std_logic lab=VSS}
T {unit} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M2D w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_M2D_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1480 100 0 1 {name=l_M2D_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 130 0 0 {name=l_M2D_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 100 0 0 {name=l_M2D_B sig_type=std_logic lab=VSS}
T {unit} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M2E w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l_M2E_D sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 350 0 1 {name=l_M2E_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 380 0 0 {name=l_M2E_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 350 0 0 {name=l_M2E_B sig_type=std_logic lab=VSS}
T {unit} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M2F w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l_M2F_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 350 0 1 {name=l_M2F_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 380 0 0 {name=l_M2F_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 350 0 0 {name=l_M2F_B sig_type=std_logic lab=VSS}
T {unit} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M2G w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l_M2G_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 350 0 1 {name=l_M2G_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 380 0 0 {name=l_M2G_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 350 0 0 {name=l_M2G_B sig_type=std_logic lab=VSS}
T {unit} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=M2H w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l_M2H_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 350 0 1 {name=l_M2H_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 920 380 0 0 {name=l_M2H_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 350 0 0 {name=l_M2H_B sig_type=std_logic lab=VSS}
T {unit} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M2I w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=l_M2I_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 350 0 1 {name=l_M2I_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 380 0 0 {name=l_M2I_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 350 0 0 {name=l_M2I_B sig_type=std_logic lab=VSS}
T {unit} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=M2J w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l_M2J_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1480 350 0 1 {name=l_M2J_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 380 0 0 {name=l_M2J_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 350 0 0 {name=l_M2J_B sig_type=std_logic lab=VSS}
T {unit} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2K w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_M2K_D sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 600 0 1 {name=l_M2K_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 630 0 0 {name=l_M2K_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 600 0 0 {name=l_M2K_B sig_type=std_logic lab=VSS}
T {unit} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M2L w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_M2L_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 600 0 1 {name=l_M2L_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 630 0 0 {name=l_M2L_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 600 0 0 {name=l_M2L_B sig_type=std_logic lab=VSS}
T {unit} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2M w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_M2M_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 600 0 1 {name=l_M2M_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 630 0 0 {name=l_M2M_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 600 0 0 {name=l_M2M_B sig_type=std_logic lab=VSS}
T {unit} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M2N w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l_M2N_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 600 0 1 {name=l_M2N_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 920 630 0 0 {name=l_M2N_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 600 0 0 {name=l_M2N_B sig_type=std_logic lab=VSS}
T {unit} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M2O w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_M2O_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 600 0 1 {name=l_M2O_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 630 0 0 {name=l_M2O_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 600 0 0 {name=l_M2O_B sig_type=std_logic lab=VSS}
T {unit} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M2P w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l_M2P_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1480 600 0 1 {name=l_M2P_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 630 0 0 {name=l_M2P_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 600 0 0 {name=l_M2P_B sig_type=std_logic lab=VSS}
T {unit} 1560 640 0 0 0.2 0.2 {}
T {CASCODE} -100 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MKD w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l_MKD_D sig_type=std_logic lab=vk}
C {lab_pin.sym} -20 850 0 1 {name=l_MKD_G sig_type=std_logic lab=vk}
C {lab_pin.sym} 20 880 0 0 {name=l_MKD_S sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 850 0 0 {name=l_MKD_B sig_type=std_logic lab=VSS}
T {level shift for MK} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MK w=10u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l_MK_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 280 850 0 1 {name=l_MK_G sig_type=std_logic lab=vk}
C {lab_pin.sym} 320 880 0 0 {name=l_MK_S sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 850 0 0 {name=l_MK_B sig_type=std_logic lab=VSS}
T {5x MKD: M2 drain near vn + dVgs, so M1 and M2 see equal VDS} 360 890 0 0 0.2 0.2 {}
T {DEGENERATION} -100 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MT w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_MT_D sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 1100 0 1 {name=l_MT_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 1130 0 0 {name=l_MT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l_MT_B sig_type=std_logic lab=VSS}
T {triode, sets the loop current; L for 253 nA} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MB w=1u l=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_MB_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 280 1100 0 1 {name=l_MB_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 1130 0 0 {name=l_MB_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 1100 0 0 {name=l_MB_B sig_type=std_logic lab=VSS}
T {gate diode; same W as MT so VT cancels; source on vr so MT's overdrive gains vr/2 instead of losing it: lower loop gain} 360 1140 0 0 0.2 0.2 {}
T {MIRROR} -100 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=M3A w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 0 {name=l_M3A_D sig_type=std_logic lab=vk}
C {lab_pin.sym} -20 1350 0 1 {name=l_M3A_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1320 0 0 {name=l_M3A_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1350 0 0 {name=l_M3A_B sig_type=std_logic lab=VDD}
T {unit, 24 um2; L=12u: inversion against headroom} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 0 0 {name=M3B w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1380 0 0 {name=l_M3B_D sig_type=std_logic lab=vk}
C {lab_pin.sym} 280 1350 0 1 {name=l_M3B_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 1320 0 0 {name=l_M3B_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1350 0 0 {name=l_M3B_B sig_type=std_logic lab=VDD}
T {unit} 360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1350 0 0 {name=M4A w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1380 0 0 {name=l_M4A_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 580 1350 0 1 {name=l_M4A_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 1320 0 0 {name=l_M4A_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1350 0 0 {name=l_M4A_B sig_type=std_logic lab=VDD}
T {mirror diode unit} 660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1350 0 0 {name=M4B w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1380 0 0 {name=l_M4B_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 880 1350 0 1 {name=l_M4B_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 920 1320 0 0 {name=l_M4B_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1350 0 0 {name=l_M4B_B sig_type=std_logic lab=VDD}
T {mirror diode unit} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1350 0 0 {name=MBPA w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1380 0 0 {name=l_MBPA_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 1180 1350 0 1 {name=l_MBPA_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 1320 0 0 {name=l_MBPA_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1350 0 0 {name=l_MBPA_B sig_type=std_logic lab=VDD}
T {feeds MB, unit} 1260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1350 0 0 {name=MBPB w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1380 0 0 {name=l_MBPB_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 1480 1350 0 1 {name=l_MBPB_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 1320 0 0 {name=l_MBPB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1350 0 0 {name=l_MBPB_B sig_type=std_logic lab=VDD}
T {feeds MB, unit} 1560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M5A w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l_M5A_D sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} -20 1600 0 1 {name=l_M5A_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1570 0 0 {name=l_M5A_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l_M5A_B sig_type=std_logic lab=VDD}
T {1:1 output unit} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M5B w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 0 {name=l_M5B_D sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} 280 1600 0 1 {name=l_M5B_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 1570 0 0 {name=l_M5B_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1600 0 0 {name=l_M5B_B sig_type=std_logic lab=VDD}
T {1:1 output unit} 360 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M6 w=4u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l_M6_D sig_type=std_logic lab=IB_COMP}
C {lab_pin.sym} 580 1600 0 1 {name=l_M6_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 1570 0 0 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l_M6_B sig_type=std_logic lab=VDD}
T {1:1 output, two units wide} 660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=M7 w=4u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l_M7_D sig_type=std_logic lab=IB_HOLD}
C {lab_pin.sym} 880 1600 0 1 {name=l_M7_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 920 1570 0 0 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1600 0 0 {name=l_M7_B sig_type=std_logic lab=VDD}
T {1:1 output, two units wide} 960 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M8A w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l_M8A_D sig_type=std_logic lab=ir}
C {lab_pin.sym} 1220 1570 0 0 {name=l_M8A_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1600 0 1 {name=l_M8A_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 1600 0 0 {name=l_M8A_B sig_type=std_logic lab=VDD}
T {IB_RET unit} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=M8B w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l_M8B_D sig_type=std_logic lab=ir}
C {lab_pin.sym} 1520 1570 0 0 {name=l_M8B_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1600 0 1 {name=l_M8B_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 1600 0 0 {name=l_M8B_B sig_type=std_logic lab=VDD}
T {IB_RET unit} 1560 1640 0 0 0.2 0.2 {}
T {ENABLE} -100 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MI1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 0 {name=l_MI1_D sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1850 0 1 {name=l_MI1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1820 0 0 {name=l_MI1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l_MI1_B sig_type=std_logic lab=VDD}
T {EN inverter} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=MI2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l_MI2_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1850 0 1 {name=l_MI2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 1880 0 0 {name=l_MI2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1850 0 0 {name=l_MI2_B sig_type=std_logic lab=VSS}
T {EN inverter} 360 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1850 0 0 {name=MC1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1880 0 0 {name=l_MC1_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 580 1850 0 1 {name=l_MC1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1820 0 0 {name=l_MC1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1850 0 0 {name=l_MC1_B sig_type=std_logic lab=VDD}
T {EN low: vp to VDD, every mirror off} 660 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MC2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 0 {name=l_MC2_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 880 1850 0 1 {name=l_MC2_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 1880 0 0 {name=l_MC2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1850 0 0 {name=l_MC2_B sig_type=std_logic lab=VSS}
T {EN low: vg to VSS, injector armed} 960 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MC3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l_MC3_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 1180 1850 0 1 {name=l_MC3_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1880 0 0 {name=l_MC3_S sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 1850 0 0 {name=l_MC3_B sig_type=std_logic lab=VSS}
T {EN low: vn to VSS; three in series, minimum L: vn leaks least} 1260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1850 0 0 {name=MC4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1820 0 0 {name=l_MC4_D sig_type=std_logic lab=cn}
C {lab_pin.sym} 1480 1850 0 1 {name=l_MC4_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1880 0 0 {name=l_MC4_S sig_type=std_logic lab=co}
C {lab_pin.sym} 1520 1850 0 0 {name=l_MC4_B sig_type=std_logic lab=VSS}
T {vn clamp stack} 1560 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1850 0 0 {name=MC5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 0 {name=l_MC5_D sig_type=std_logic lab=co}
C {lab_pin.sym} 1780 1850 0 1 {name=l_MC5_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1880 0 0 {name=l_MC5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1850 0 0 {name=l_MC5_B sig_type=std_logic lab=VSS}
T {vn clamp stack} 1860 1890 0 0 0.2 0.2 {}
T {RETENTION} 2100 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1850 0 0 {name=MI3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1880 0 0 {name=l_MI3_D sig_type=std_logic lab=retb}
C {lab_pin.sym} 2220 1820 0 0 {name=l_MI3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1850 0 1 {name=l_MI3_G sig_type=std_logic lab=RET_EN}
C {lab_pin.sym} 2220 1850 0 0 {name=l_MI3_B sig_type=std_logic lab=VDD}
T {RET_EN inverter} 2260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1850 0 0 {name=MI4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1820 0 0 {name=l_MI4_D sig_type=std_logic lab=retb}
C {lab_pin.sym} 2520 1880 0 0 {name=l_MI4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 1850 0 1 {name=l_MI4_G sig_type=std_logic lab=RET_EN}
C {lab_pin.sym} 2520 1850 0 0 {name=l_MI4_B sig_type=std_logic lab=VSS}
T {RET_EN inverter} 2560 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1850 0 0 {name=MR1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1880 0 0 {name=l_MR1_D sig_type=std_logic lab=IB_RET}
C {lab_pin.sym} 2820 1820 0 0 {name=l_MR1_S sig_type=std_logic lab=ir}
C {lab_pin.sym} 2780 1850 0 1 {name=l_MR1_G sig_type=std_logic lab=gp}
C {lab_pin.sym} 2820 1850 0 0 {name=l_MR1_B sig_type=std_logic lab=VDD}
T {IB_RET pin switch; long L: PMOS leaks least} 2860 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1850 0 0 {name=MR2 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1880 0 0 {name=l_MR2_D sig_type=std_logic lab=rd}
C {lab_pin.sym} 3120 1820 0 0 {name=l_MR2_S sig_type=std_logic lab=ir}
C {lab_pin.sym} 3080 1850 0 1 {name=l_MR2_G sig_type=std_logic lab=gd}
C {lab_pin.sym} 3120 1850 0 0 {name=l_MR2_B sig_type=std_logic lab=VDD}
T {dummy switch, as MR1} 3160 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1850 0 0 {name=MRD w=5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1820 0 0 {name=l_MRD_D sig_type=std_logic lab=rd}
C {lab_pin.sym} 3380 1850 0 1 {name=l_MRD_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 3420 1880 0 0 {name=l_MRD_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 1850 0 0 {name=l_MRD_B sig_type=std_logic lab=VSS}
T {dummy load, as the comparator's MB} 3460 1890 0 0 0.2 0.2 {}
T {SWITCH DRIVE} 2100 1980 0 0 0.3 0.3 {}
T {cross-coupled NORs: a switch gate rises only once the other is low, so IB_RET is never open} 2100 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2100 0 0 {name=MG1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2130 0 0 {name=l_MG1_D sig_type=std_logic lab=ga}
C {lab_pin.sym} 2220 2070 0 0 {name=l_MG1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2100 0 1 {name=l_MG1_G sig_type=std_logic lab=RET_EN}
C {lab_pin.sym} 2220 2100 0 0 {name=l_MG1_B sig_type=std_logic lab=VDD}
T {gp NOR} 2260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2100 0 0 {name=MG2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2130 0 0 {name=l_MG2_D sig_type=std_logic lab=gp}
C {lab_pin.sym} 2520 2070 0 0 {name=l_MG2_S sig_type=std_logic lab=ga}
C {lab_pin.sym} 2480 2100 0 1 {name=l_MG2_G sig_type=std_logic lab=gd}
C {lab_pin.sym} 2520 2100 0 0 {name=l_MG2_B sig_type=std_logic lab=VDD}
T {gp NOR} 2560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MG3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l_MG3_D sig_type=std_logic lab=gp}
C {lab_pin.sym} 2780 2100 0 1 {name=l_MG3_G sig_type=std_logic lab=RET_EN}
C {lab_pin.sym} 2820 2130 0 0 {name=l_MG3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2100 0 0 {name=l_MG3_B sig_type=std_logic lab=VSS}
T {gp NOR} 2860 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2100 0 0 {name=MG4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2070 0 0 {name=l_MG4_D sig_type=std_logic lab=gp}
C {lab_pin.sym} 3080 2100 0 1 {name=l_MG4_G sig_type=std_logic lab=gd}
C {lab_pin.sym} 3120 2130 0 0 {name=l_MG4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 2100 0 0 {name=l_MG4_B sig_type=std_logic lab=VSS}
T {gp NOR} 3160 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2350 0 0 {name=MG5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2380 0 0 {name=l_MG5_D sig_type=std_logic lab=gb}
C {lab_pin.sym} 2220 2320 0 0 {name=l_MG5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2350 0 1 {name=l_MG5_G sig_type=std_logic lab=retb}
C {lab_pin.sym} 2220 2350 0 0 {name=l_MG5_B sig_type=std_logic lab=VDD}
T {gd NOR} 2260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2350 0 0 {name=MG6 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2380 0 0 {name=l_MG6_D sig_type=std_logic lab=gd}
C {lab_pin.sym} 2520 2320 0 0 {name=l_MG6_S sig_type=std_logic lab=gb}
C {lab_pin.sym} 2480 2350 0 1 {name=l_MG6_G sig_type=std_logic lab=gp}
C {lab_pin.sym} 2520 2350 0 0 {name=l_MG6_B sig_type=std_logic lab=VDD}
T {gd NOR} 2560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2350 0 0 {name=MG7 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2320 0 0 {name=l_MG7_D sig_type=std_logic lab=gd}
C {lab_pin.sym} 2780 2350 0 1 {name=l_MG7_G sig_type=std_logic lab=retb}
C {lab_pin.sym} 2820 2380 0 0 {name=l_MG7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2350 0 0 {name=l_MG7_B sig_type=std_logic lab=VSS}
T {gd NOR} 2860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2350 0 0 {name=MG8 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2320 0 0 {name=l_MG8_D sig_type=std_logic lab=gd}
C {lab_pin.sym} 3080 2350 0 1 {name=l_MG8_G sig_type=std_logic lab=gp}
C {lab_pin.sym} 3120 2380 0 0 {name=l_MG8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 2350 0 0 {name=l_MG8_B sig_type=std_logic lab=VSS}
T {gd NOR} 3160 2390 0 0 0.2 0.2 {}
T {START-UP} -100 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MS1 w=0.15u l=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l_MS1_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 2100 0 1 {name=l_MS1_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2070 0 0 {name=l_MS1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l_MS1_B sig_type=std_logic lab=VDD}
T {pull-up, about 110 nA at tt} 60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MS2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l_MS2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 280 2100 0 1 {name=l_MS2_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 2130 0 0 {name=l_MS2_S sig_type=std_logic lab=xm}
C {lab_pin.sym} 320 2100 0 0 {name=l_MS2_B sig_type=std_logic lab=VSS}
T {senses vg, releases x near 80 % of the loop current; stacked to leak under MS1 at ff, 125 C} 360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MS7 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l_MS7_D sig_type=std_logic lab=xm}
C {lab_pin.sym} 580 2100 0 1 {name=l_MS7_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 2130 0 0 {name=l_MS7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l_MS7_B sig_type=std_logic lab=VSS}
T {sense stack} 660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MS3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l_MS3_D sig_type=std_logic lab=ns}
C {lab_pin.sym} 880 2100 0 1 {name=l_MS3_G sig_type=std_logic lab=x}
C {lab_pin.sym} 920 2130 0 0 {name=l_MS3_S sig_type=std_logic lab=nt}
C {lab_pin.sym} 920 2100 0 0 {name=l_MS3_B sig_type=std_logic lab=VSS}
T {injector, three in series: minimum L leaks least here} 960 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MS5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l_MS5_D sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 2100 0 1 {name=l_MS5_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 2130 0 0 {name=l_MS5_S sig_type=std_logic lab=nu}
C {lab_pin.sym} 1220 2100 0 0 {name=l_MS5_B sig_type=std_logic lab=VSS}
T {injector stack} 1260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MS6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l_MS6_D sig_type=std_logic lab=nu}
C {lab_pin.sym} 1480 2100 0 1 {name=l_MS6_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 2130 0 0 {name=l_MS6_S sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 2100 0 0 {name=l_MS6_B sig_type=std_logic lab=VSS}
T {injector stack; source at vn gives VGS = -vn once running} 1560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=MS4 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2320 0 0 {name=l_MS4_D sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 2350 0 1 {name=l_MS4_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2380 0 0 {name=l_MS4_S sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 2350 0 0 {name=l_MS4_B sig_type=std_logic lab=VSS}
T {EN gate; long to limit the overshoot} 60 2390 0 0 0.2 0.2 {}
