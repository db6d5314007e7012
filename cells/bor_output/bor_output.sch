v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_output: gate, RC deglitch, Schmitt, gated push-pull driver} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 200 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} 300 -100 0 0 {name=p4 lab=OUT}
C {iopin.sym} 400 -100 0 0 {name=p5 lab=HOLD_N}
C {iopin.sym} 500 -100 0 0 {name=p6 lab=RESET_N}
C {iopin.sym} 600 -100 0 0 {name=p7 lab=HYS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MG1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MG1_D sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 100 0 1 {name=l_MG1_G sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 70 0 0 {name=l_MG1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l_MG1_B sig_type=std_logic lab=VDD}
T {gate: any of OUT, HOLD_N, EN low} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 100 0 0 {name=MG2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l_MG2_D sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 100 0 1 {name=l_MG2_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 360 70 0 0 {name=l_MG2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 100 0 0 {name=l_MG2_B sig_type=std_logic lab=VDD}
T {minimum logic} 380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=MG3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l_MG3_D sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 100 0 1 {name=l_MG3_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 70 0 0 {name=l_MG3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l_MG3_B sig_type=std_logic lab=VDD}
T {minimum logic} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MG4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l_MG4_D sig_type=std_logic lab=ng}
C {lab_pin.sym} 1000 100 0 1 {name=l_MG4_G sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 130 0 0 {name=l_MG4_S sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 100 0 0 {name=l_MG4_B sig_type=std_logic lab=VSS}
T {three in series, still fast against tau} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MG5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l_MG5_D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1340 100 0 1 {name=l_MG5_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1380 130 0 0 {name=l_MG5_S sig_type=std_logic lab=g2}
C {lab_pin.sym} 1380 100 0 0 {name=l_MG5_B sig_type=std_logic lab=VSS}
T {series stack} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MG6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l_MG6_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1680 100 0 1 {name=l_MG6_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 130 0 0 {name=l_MG6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l_MG6_B sig_type=std_logic lab=VSS}
T {series stack} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MG7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l_MG7_D sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 350 0 1 {name=l_MG7_G sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 320 0 0 {name=l_MG7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l_MG7_B sig_type=std_logic lab=VDD}
T {drives the RC rail to rail} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 350 0 0 {name=MG8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 320 0 0 {name=l_MG8_D sig_type=std_logic lab=drive}
C {lab_pin.sym} 320 350 0 1 {name=l_MG8_G sig_type=std_logic lab=ng}
C {lab_pin.sym} 360 380 0 0 {name=l_MG8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 350 0 0 {name=l_MG8_B sig_type=std_logic lab=VSS}
T {RC load is 700 kohm, any size does} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 350 0 0 {name=RD w=0.5e-6 l=256e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 320 0 1 {name=l_RD_P sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 380 0 1 {name=l_RD_M sig_type=std_logic lab=vc}
T {deglitch R, 512 squares of rhigh, 700 kohm} 720 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 350 0 0 {name=CD w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l_CD_c0 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1020 380 0 1 {name=l_CD_c1 sig_type=std_logic lab=VSS}
T {deglitch C, about 1 pF, tau 0.7 us at tt} 1060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 350 0 0 {name=MK1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 380 0 0 {name=l_MK1_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 1340 350 0 1 {name=l_MK1_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1380 320 0 0 {name=l_MK1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 350 0 0 {name=l_MK1_B sig_type=std_logic lab=VDD}
T {clear = HOLD_N and EN not both high} 1400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=MK2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 380 0 0 {name=l_MK2_D sig_type=std_logic lab=clear}
C {lab_pin.sym} 1680 350 0 1 {name=l_MK2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 320 0 0 {name=l_MK2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 350 0 0 {name=l_MK2_B sig_type=std_logic lab=VDD}
T {minimum logic} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MK3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MK3_D sig_type=std_logic lab=clear}
C {lab_pin.sym} -20 600 0 1 {name=l_MK3_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 20 630 0 0 {name=l_MK3_S sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 600 0 0 {name=l_MK3_B sig_type=std_logic lab=VSS}
T {minimum logic} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=MK4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l_MK4_D sig_type=std_logic lab=k1}
C {lab_pin.sym} 320 600 0 1 {name=l_MK4_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 630 0 0 {name=l_MK4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 600 0 0 {name=l_MK4_B sig_type=std_logic lab=VSS}
T {minimum logic} 380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=MK5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l_MK5_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 660 600 0 1 {name=l_MK5_G sig_type=std_logic lab=clear}
C {lab_pin.sym} 700 630 0 0 {name=l_MK5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l_MK5_B sig_type=std_logic lab=VSS}
T {empties C in ns when held or disabled} 720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 600 0 0 {name=MS1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l_MS1_D sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 600 0 1 {name=l_MS1_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1040 570 0 0 {name=l_MS1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 600 0 0 {name=l_MS1_B sig_type=std_logic lab=VDD}
T {Schmitt, long: low crowbar on a slow input} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 600 0 0 {name=MS2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 630 0 0 {name=l_MS2_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 1340 600 0 1 {name=l_MS2_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1380 570 0 0 {name=l_MS2_S sig_type=std_logic lab=sp}
C {lab_pin.sym} 1380 600 0 0 {name=l_MS2_B sig_type=std_logic lab=VDD}
T {Schmitt upper stack} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MS3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l_MS3_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 600 0 1 {name=l_MS3_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1720 570 0 0 {name=l_MS3_S sig_type=std_logic lab=sp}
C {lab_pin.sym} 1720 600 0 0 {name=l_MS3_B sig_type=std_logic lab=VDD}
T {feedback, sets the lower trip} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MS4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l_MS4_D sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 850 0 1 {name=l_MS4_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 880 0 0 {name=l_MS4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 850 0 0 {name=l_MS4_B sig_type=std_logic lab=VSS}
T {Schmitt lower stack} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 850 0 0 {name=MS5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 820 0 0 {name=l_MS5_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 850 0 1 {name=l_MS5_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 360 880 0 0 {name=l_MS5_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 850 0 0 {name=l_MS5_B sig_type=std_logic lab=VSS}
T {Schmitt lower stack} 380 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 850 0 0 {name=MS6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l_MS6_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 850 0 1 {name=l_MS6_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 700 880 0 0 {name=l_MS6_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 850 0 0 {name=l_MS6_B sig_type=std_logic lab=VSS}
T {feedback, sets the upper trip} 720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 850 0 0 {name=MI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 880 0 0 {name=l_MI1_D sig_type=std_logic lab=good}
C {lab_pin.sym} 1000 850 0 1 {name=l_MI1_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1040 820 0 0 {name=l_MI1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 850 0 0 {name=l_MI1_B sig_type=std_logic lab=VDD}
T {restores polarity} 1060 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 850 0 0 {name=MI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 820 0 0 {name=l_MI2_D sig_type=std_logic lab=good}
C {lab_pin.sym} 1340 850 0 1 {name=l_MI2_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 880 0 0 {name=l_MI2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 850 0 0 {name=l_MI2_B sig_type=std_logic lab=VSS}
T {restores polarity} 1400 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 850 0 0 {name=MH1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 880 0 0 {name=l_MH1_D sig_type=std_logic lab=HYS}
C {lab_pin.sym} 1680 850 0 1 {name=l_MH1_G sig_type=std_logic lab=good}
C {lab_pin.sym} 1720 820 0 0 {name=l_MH1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 850 0 0 {name=l_MH1_B sig_type=std_logic lab=VDD}
T {HYS: reset asserted, gated again} 1740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MH2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l_MH2_D sig_type=std_logic lab=HYS}
C {lab_pin.sym} -20 1100 0 1 {name=l_MH2_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 20 1070 0 0 {name=l_MH2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l_MH2_B sig_type=std_logic lab=VDD}
T {minimum logic} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1100 0 0 {name=MH3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1130 0 0 {name=l_MH3_D sig_type=std_logic lab=HYS}
C {lab_pin.sym} 320 1100 0 1 {name=l_MH3_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 1070 0 0 {name=l_MH3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1100 0 0 {name=l_MH3_B sig_type=std_logic lab=VDD}
T {minimum logic} 380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1100 0 0 {name=MH4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=l_MH4_D sig_type=std_logic lab=HYS}
C {lab_pin.sym} 660 1100 0 1 {name=l_MH4_G sig_type=std_logic lab=good}
C {lab_pin.sym} 700 1130 0 0 {name=l_MH4_S sig_type=std_logic lab=h1}
C {lab_pin.sym} 700 1100 0 0 {name=l_MH4_B sig_type=std_logic lab=VSS}
T {stack of three drives the driver gate} 720 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1100 0 0 {name=MH5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=l_MH5_D sig_type=std_logic lab=h1}
C {lab_pin.sym} 1000 1100 0 1 {name=l_MH5_G sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1040 1130 0 0 {name=l_MH5_S sig_type=std_logic lab=h2}
C {lab_pin.sym} 1040 1100 0 0 {name=l_MH5_B sig_type=std_logic lab=VSS}
T {series stack} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1100 0 0 {name=MH6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 0 {name=l_MH6_D sig_type=std_logic lab=h2}
C {lab_pin.sym} 1340 1100 0 1 {name=l_MH6_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 1130 0 0 {name=l_MH6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l_MH6_B sig_type=std_logic lab=VSS}
T {series stack} 1400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=MD1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 0 {name=l_MD1_D sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1680 1100 0 1 {name=l_MD1_G sig_type=std_logic lab=HYS}
C {lab_pin.sym} 1720 1070 0 0 {name=l_MD1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1100 0 0 {name=l_MD1_B sig_type=std_logic lab=VDD}
T {driver: 0.5 pF under 50 ns at 0.9 V} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MD2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l_MD2_D sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} -20 1350 0 1 {name=l_MD2_G sig_type=std_logic lab=HYS}
C {lab_pin.sym} 20 1380 0 0 {name=l_MD2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1350 0 0 {name=l_MD2_B sig_type=std_logic lab=VSS}
T {driver: holds under 0.1 VDD at 0.6 V} 40 1390 0 0 0.2 0.2 {}
