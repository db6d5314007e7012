v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_holder: supply-level detector, replica, start-up timer, HOLD_N} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} 240 -100 0 0 {name=p4 lab=IB}
C {iopin.sym} 320 -100 0 0 {name=p5 lab=HOLD_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_MN0_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 100 0 1 {name=l_MN0_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l_MN0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l_MN0_B sig_type=std_logic lab=VSS}
T {IB input diode, 2/4 long for a clean mirror at 246 nA} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_MN1_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 100 0 1 {name=l_MN1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 130 0 0 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {1/4 of IB (about 60 nA) into the PMOS diode} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP0 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l_MP0_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 100 0 1 {name=l_MP0_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 70 0 0 {name=l_MP0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l_MP0_B sig_type=std_logic lab=VDD}
T {PMOS diode, same density as the bias's 2/4 outputs} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l_MP1_D sig_type=std_logic lab=r}
C {lab_pin.sym} 880 100 0 1 {name=l_MP1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 70 0 0 {name=l_MP1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 100 0 0 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {replica feeder, 60 nA, same density and VDSsat as the reference's feeder} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MR1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l_MR1_D sig_type=std_logic lab=r}
C {lab_pin.sym} 1180 100 0 1 {name=l_MR1_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 130 0 0 {name=l_MR1_S sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1220 100 0 0 {name=l_MR1_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MR2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_MR2_D sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1480 100 0 1 {name=l_MR2_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1520 130 0 0 {name=l_MR2_S sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1520 100 0 0 {name=l_MR2_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MR3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l_MR3_D sig_type=std_logic lab=rr2}
C {lab_pin.sym} -20 350 0 1 {name=l_MR3_G sig_type=std_logic lab=r}
C {lab_pin.sym} 20 380 0 0 {name=l_MR3_S sig_type=std_logic lab=rr3}
C {lab_pin.sym} 20 350 0 0 {name=l_MR3_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MR4 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l_MR4_D sig_type=std_logic lab=rr3}
C {lab_pin.sym} 280 350 0 1 {name=l_MR4_G sig_type=std_logic lab=r}
C {lab_pin.sym} 320 380 0 0 {name=l_MR4_S sig_type=std_logic lab=rr4}
C {lab_pin.sym} 320 350 0 0 {name=l_MR4_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MR5 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l_MR5_D sig_type=std_logic lab=rr4}
C {lab_pin.sym} 580 350 0 1 {name=l_MR5_G sig_type=std_logic lab=r}
C {lab_pin.sym} 620 380 0 0 {name=l_MR5_S sig_type=std_logic lab=rr5}
C {lab_pin.sym} 620 350 0 0 {name=l_MR5_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MR6 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l_MR6_D sig_type=std_logic lab=rr5}
C {lab_pin.sym} 880 350 0 1 {name=l_MR6_G sig_type=std_logic lab=r}
C {lab_pin.sym} 920 380 0 0 {name=l_MR6_S sig_type=std_logic lab=rr6}
C {lab_pin.sym} 920 350 0 0 {name=l_MR6_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MR7 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=l_MR7_D sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1180 350 0 1 {name=l_MR7_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 380 0 0 {name=l_MR7_S sig_type=std_logic lab=rr7}
C {lab_pin.sym} 1220 350 0 0 {name=l_MR7_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MR8 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l_MR8_D sig_type=std_logic lab=rr7}
C {lab_pin.sym} 1480 350 0 1 {name=l_MR8_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1520 380 0 0 {name=l_MR8_S sig_type=std_logic lab=rr8}
C {lab_pin.sym} 1520 350 0 0 {name=l_MR8_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR9 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MR9_D sig_type=std_logic lab=rr8}
C {lab_pin.sym} -20 600 0 1 {name=l_MR9_G sig_type=std_logic lab=r}
C {lab_pin.sym} 20 630 0 0 {name=l_MR9_S sig_type=std_logic lab=rr9}
C {lab_pin.sym} 20 600 0 0 {name=l_MR9_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MR10 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_MR10_D sig_type=std_logic lab=rr9}
C {lab_pin.sym} 280 600 0 1 {name=l_MR10_G sig_type=std_logic lab=r}
C {lab_pin.sym} 320 630 0 0 {name=l_MR10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l_MR10_B sig_type=std_logic lab=VSS}
T {replica unit; 10 in series = 0.15/100, denser than the reference: about 100 mV more VGS} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MC1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MC1_D sig_type=std_logic lab=c}
C {lab_pin.sym} 580 600 0 1 {name=l_MC1_G sig_type=std_logic lab=r}
C {lab_pin.sym} 620 630 0 0 {name=l_MC1_S sig_type=std_logic lab=cc1}
C {lab_pin.sym} 620 600 0 0 {name=l_MC1_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MC2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l_MC2_D sig_type=std_logic lab=cc1}
C {lab_pin.sym} 880 600 0 1 {name=l_MC2_G sig_type=std_logic lab=r}
C {lab_pin.sym} 920 630 0 0 {name=l_MC2_S sig_type=std_logic lab=cc2}
C {lab_pin.sym} 920 600 0 0 {name=l_MC2_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MC3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MC3_D sig_type=std_logic lab=cc2}
C {lab_pin.sym} 1180 600 0 1 {name=l_MC3_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 630 0 0 {name=l_MC3_S sig_type=std_logic lab=cc3}
C {lab_pin.sym} 1220 600 0 0 {name=l_MC3_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MC4 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l_MC4_D sig_type=std_logic lab=cc3}
C {lab_pin.sym} 1480 600 0 1 {name=l_MC4_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1520 630 0 0 {name=l_MC4_S sig_type=std_logic lab=cc4}
C {lab_pin.sym} 1520 600 0 0 {name=l_MC4_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MC5 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l_MC5_D sig_type=std_logic lab=cc4}
C {lab_pin.sym} -20 850 0 1 {name=l_MC5_G sig_type=std_logic lab=r}
C {lab_pin.sym} 20 880 0 0 {name=l_MC5_S sig_type=std_logic lab=cc5}
C {lab_pin.sym} 20 850 0 0 {name=l_MC5_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MC6 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l_MC6_D sig_type=std_logic lab=cc5}
C {lab_pin.sym} 280 850 0 1 {name=l_MC6_G sig_type=std_logic lab=r}
C {lab_pin.sym} 320 880 0 0 {name=l_MC6_S sig_type=std_logic lab=cc6}
C {lab_pin.sym} 320 850 0 0 {name=l_MC6_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MC7 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l_MC7_D sig_type=std_logic lab=cc6}
C {lab_pin.sym} 580 850 0 1 {name=l_MC7_G sig_type=std_logic lab=r}
C {lab_pin.sym} 620 880 0 0 {name=l_MC7_S sig_type=std_logic lab=cc7}
C {lab_pin.sym} 620 850 0 0 {name=l_MC7_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=MC8 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l_MC8_D sig_type=std_logic lab=cc7}
C {lab_pin.sym} 880 850 0 1 {name=l_MC8_G sig_type=std_logic lab=r}
C {lab_pin.sym} 920 880 0 0 {name=l_MC8_S sig_type=std_logic lab=cc8}
C {lab_pin.sym} 920 850 0 0 {name=l_MC8_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 960 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MC9 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 0 {name=l_MC9_D sig_type=std_logic lab=cc8}
C {lab_pin.sym} 1180 850 0 1 {name=l_MC9_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 880 0 0 {name=l_MC9_S sig_type=std_logic lab=cc9}
C {lab_pin.sym} 1220 850 0 0 {name=l_MC9_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 1260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 850 0 0 {name=MC10 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 820 0 0 {name=l_MC10_D sig_type=std_logic lab=cc9}
C {lab_pin.sym} 1480 850 0 1 {name=l_MC10_G sig_type=std_logic lab=r}
C {lab_pin.sym} 1520 880 0 0 {name=l_MC10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 850 0 0 {name=l_MC10_B sig_type=std_logic lab=VSS}
T {copy of the replica unit: sinks the replica current from c} 1560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MS1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l_MS1_D sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 1100 0 1 {name=l_MS1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1070 0 0 {name=l_MS1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l_MS1_B sig_type=std_logic lab=VDD}
T {share source, 2 units in series = half the replica current} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MS2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l_MS2_D sig_type=std_logic lab=c}
C {lab_pin.sym} 280 1100 0 1 {name=l_MS2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 1070 0 0 {name=l_MS2_S sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 1100 0 0 {name=l_MS2_B sig_type=std_logic lab=VDD}
T {share source, second unit} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MT1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l_MT1_D sig_type=std_logic lab=tc1}
C {lab_pin.sym} 580 1100 0 1 {name=l_MT1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1070 0 0 {name=l_MT1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1100 0 0 {name=l_MT1_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MT2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l_MT2_D sig_type=std_logic lab=tc2}
C {lab_pin.sym} 880 1100 0 1 {name=l_MT2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 1070 0 0 {name=l_MT2_S sig_type=std_logic lab=tc1}
C {lab_pin.sym} 920 1100 0 0 {name=l_MT2_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 960 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MT3 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l_MT3_D sig_type=std_logic lab=tc3}
C {lab_pin.sym} 1180 1100 0 1 {name=l_MT3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1070 0 0 {name=l_MT3_S sig_type=std_logic lab=tc2}
C {lab_pin.sym} 1220 1100 0 0 {name=l_MT3_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MT4 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l_MT4_D sig_type=std_logic lab=tc4}
C {lab_pin.sym} 1480 1100 0 1 {name=l_MT4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 1070 0 0 {name=l_MT4_S sig_type=std_logic lab=tc3}
C {lab_pin.sym} 1520 1100 0 0 {name=l_MT4_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 1560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MT5 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 0 {name=l_MT5_D sig_type=std_logic lab=tc5}
C {lab_pin.sym} -20 1350 0 1 {name=l_MT5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1320 0 0 {name=l_MT5_S sig_type=std_logic lab=tc4}
C {lab_pin.sym} 20 1350 0 0 {name=l_MT5_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 0 0 {name=MT6 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1380 0 0 {name=l_MT6_D sig_type=std_logic lab=tc6}
C {lab_pin.sym} 280 1350 0 1 {name=l_MT6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 1320 0 0 {name=l_MT6_S sig_type=std_logic lab=tc5}
C {lab_pin.sym} 320 1350 0 0 {name=l_MT6_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1350 0 0 {name=MT7 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1380 0 0 {name=l_MT7_D sig_type=std_logic lab=tc7}
C {lab_pin.sym} 580 1350 0 1 {name=l_MT7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1320 0 0 {name=l_MT7_S sig_type=std_logic lab=tc6}
C {lab_pin.sym} 620 1350 0 0 {name=l_MT7_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1350 0 0 {name=MT8 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1380 0 0 {name=l_MT8_D sig_type=std_logic lab=t}
C {lab_pin.sym} 880 1350 0 1 {name=l_MT8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 1320 0 0 {name=l_MT8_S sig_type=std_logic lab=tc7}
C {lab_pin.sym} 920 1350 0 0 {name=l_MT8_B sig_type=std_logic lab=VDD}
T {timer charge unit; 8 in series = 1/8 of the 60 nA} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1350 0 0 {name=CT model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 1 {name=l_CT_P sig_type=std_logic lab=t}
C {lab_pin.sym} 1200 1380 0 1 {name=l_CT_M sig_type=std_logic lab=VDD}
T {timer capacitor, about 50 us; to VDD so that t follows a dip of the rail} 1260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MD1 w=1u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 0 {name=l_MD1_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1480 1350 0 1 {name=l_MD1_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 1520 1380 0 0 {name=l_MD1_S sig_type=std_logic lab=m}
C {lab_pin.sym} 1520 1350 0 0 {name=l_MD1_B sig_type=std_logic lab=VSS}
T {discharge, top of stack; its source m is lifted while off so it cannot leak the timer away} 1560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MD2 w=1u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l_MD2_D sig_type=std_logic lab=m}
C {lab_pin.sym} -20 1600 0 1 {name=l_MD2_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 1630 0 0 {name=l_MD2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l_MD2_B sig_type=std_logic lab=VSS}
T {discharge foot; L=0.18 has the best on/off ratio of the lv NMOS} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MM1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 0 {name=l_MM1_D sig_type=std_logic lab=mc1}
C {lab_pin.sym} 280 1600 0 1 {name=l_MM1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 1570 0 0 {name=l_MM1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1600 0 0 {name=l_MM1_B sig_type=std_logic lab=VDD}
T {lift of m: 4 in series, above the foot's leakage at ff 125 C} 360 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MM2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l_MM2_D sig_type=std_logic lab=mc2}
C {lab_pin.sym} 580 1600 0 1 {name=l_MM2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1570 0 0 {name=l_MM2_S sig_type=std_logic lab=mc1}
C {lab_pin.sym} 620 1600 0 0 {name=l_MM2_B sig_type=std_logic lab=VDD}
T {lift of m: 4 in series, above the foot's leakage at ff 125 C} 660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MM3 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l_MM3_D sig_type=std_logic lab=mc3}
C {lab_pin.sym} 880 1600 0 1 {name=l_MM3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 1570 0 0 {name=l_MM3_S sig_type=std_logic lab=mc2}
C {lab_pin.sym} 920 1600 0 0 {name=l_MM3_B sig_type=std_logic lab=VDD}
T {lift of m: 4 in series, above the foot's leakage at ff 125 C} 960 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MM4 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l_MM4_D sig_type=std_logic lab=m}
C {lab_pin.sym} 1180 1600 0 1 {name=l_MM4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1570 0 0 {name=l_MM4_S sig_type=std_logic lab=mc3}
C {lab_pin.sym} 1220 1600 0 0 {name=l_MM4_B sig_type=std_logic lab=VDD}
T {lift of m: 4 in series, above the foot's leakage at ff 125 C} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPT w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l_MPT_D sig_type=std_logic lab=d}
C {lab_pin.sym} 1480 1600 0 1 {name=l_MPT_G sig_type=std_logic lab=t}
C {lab_pin.sym} 1520 1570 0 0 {name=l_MPT_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1600 0 0 {name=l_MPT_B sig_type=std_logic lab=VDD}
T {timer read pull-up; holds d high (not done) from t = 0, with no bias} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MNT w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l_MNT_D sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1850 0 1 {name=l_MNT_G sig_type=std_logic lab=t}
C {lab_pin.sym} 20 1880 0 0 {name=l_MNT_S sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 1850 0 0 {name=l_MNT_B sig_type=std_logic lab=VSS}
T {timer read pull-down} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=MNS w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l_MNS_D sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 1850 0 1 {name=l_MNS_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 1880 0 0 {name=l_MNS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1850 0 0 {name=l_MNS_B sig_type=std_logic lab=VSS}
T {starves the read to IB/4: no done without bias, little shoot-through} 360 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1850 0 0 {name=MEP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1880 0 0 {name=l_MEP_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1850 0 1 {name=l_MEP_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1820 0 0 {name=l_MEP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1850 0 0 {name=l_MEP_B sig_type=std_logic lab=VDD}
T {EN inverter} 660 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MEN w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 0 {name=l_MEN_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1850 0 1 {name=l_MEN_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 1880 0 0 {name=l_MEN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1850 0 0 {name=l_MEN_B sig_type=std_logic lab=VSS}
T {EN inverter} 960 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MRH w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l_MRH_D sig_type=std_logic lab=IB}
C {lab_pin.sym} 1180 1850 0 1 {name=l_MRH_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1880 0 0 {name=l_MRH_S sig_type=std_logic lab=nh}
C {lab_pin.sym} 1220 1850 0 0 {name=l_MRH_B sig_type=std_logic lab=VSS}
T {slow follower of the IB gate: megohms at 1.2 V, off once VDD falls to 0.5 V} 1260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1850 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1820 0 1 {name=l_CH_P sig_type=std_logic lab=nh}
C {lab_pin.sym} 1500 1880 0 1 {name=l_CH_M sig_type=std_logic lab=VSS}
T {holds the last good IB gate voltage for microseconds} 1560 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MK1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l_MK1_D sig_type=std_logic lab=k}
C {lab_pin.sym} -20 2100 0 1 {name=l_MK1_G sig_type=std_logic lab=nh}
C {lab_pin.sym} 20 2130 0 0 {name=l_MK1_S sig_type=std_logic lab=kc1}
C {lab_pin.sym} 20 2100 0 0 {name=l_MK1_B sig_type=std_logic lab=VSS}
T {held sink, 4 in series = 0.5/16: 1/16 of the remembered IB} 60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MK2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l_MK2_D sig_type=std_logic lab=kc1}
C {lab_pin.sym} 280 2100 0 1 {name=l_MK2_G sig_type=std_logic lab=nh}
C {lab_pin.sym} 320 2130 0 0 {name=l_MK2_S sig_type=std_logic lab=kc2}
C {lab_pin.sym} 320 2100 0 0 {name=l_MK2_B sig_type=std_logic lab=VSS}
T {held sink, 4 in series = 0.5/16: 1/16 of the remembered IB} 360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MK3 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l_MK3_D sig_type=std_logic lab=kc2}
C {lab_pin.sym} 580 2100 0 1 {name=l_MK3_G sig_type=std_logic lab=nh}
C {lab_pin.sym} 620 2130 0 0 {name=l_MK3_S sig_type=std_logic lab=kc3}
C {lab_pin.sym} 620 2100 0 0 {name=l_MK3_B sig_type=std_logic lab=VSS}
T {held sink, 4 in series = 0.5/16: 1/16 of the remembered IB} 660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MK4 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l_MK4_D sig_type=std_logic lab=kc3}
C {lab_pin.sym} 880 2100 0 1 {name=l_MK4_G sig_type=std_logic lab=nh}
C {lab_pin.sym} 920 2130 0 0 {name=l_MK4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2100 0 0 {name=l_MK4_B sig_type=std_logic lab=VSS}
T {held sink, 4 in series = 0.5/16: 1/16 of the remembered IB} 960 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MKS1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l_MKS1_D sig_type=std_logic lab=ks}
C {lab_pin.sym} 1180 2100 0 1 {name=l_MKS1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 2070 0 0 {name=l_MKS1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2100 0 0 {name=l_MKS1_B sig_type=std_logic lab=VDD}
T {present source, 2 in series: 1/8 of the present IB} 1260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MKS2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 0 {name=l_MKS2_D sig_type=std_logic lab=k}
C {lab_pin.sym} 1480 2100 0 1 {name=l_MKS2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 2070 0 0 {name=l_MKS2_S sig_type=std_logic lab=ks}
C {lab_pin.sym} 1520 2100 0 0 {name=l_MKS2_B sig_type=std_logic lab=VDD}
T {present source, second unit; k falls once IB drops under half its held value} 1560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2350 0 0 {name=MKIP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2380 0 0 {name=l_MKIP_D sig_type=std_logic lab=kb}
C {lab_pin.sym} -20 2350 0 1 {name=l_MKIP_G sig_type=std_logic lab=k}
C {lab_pin.sym} 20 2320 0 0 {name=l_MKIP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2350 0 0 {name=l_MKIP_B sig_type=std_logic lab=VDD}
T {kb = not k} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2350 0 0 {name=MKIN w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2320 0 0 {name=l_MKIN_D sig_type=std_logic lab=kb}
C {lab_pin.sym} 280 2350 0 1 {name=l_MKIN_G sig_type=std_logic lab=k}
C {lab_pin.sym} 320 2380 0 0 {name=l_MKIN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2350 0 0 {name=l_MKIN_B sig_type=std_logic lab=VSS}
T {kb = not k} 360 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2350 0 0 {name=MXP1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2380 0 0 {name=l_MXP1_D sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 2350 0 1 {name=l_MXP1_G sig_type=std_logic lab=c}
C {lab_pin.sym} 620 2320 0 0 {name=l_MXP1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2350 0 0 {name=l_MXP1_B sig_type=std_logic lab=VDD}
T {x = NOR(c, enb, kb, invalid), long: c moves slowly on slow ramps} 660 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2350 0 0 {name=MXP2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2380 0 0 {name=l_MXP2_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 880 2350 0 1 {name=l_MXP2_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 2320 0 0 {name=l_MXP2_S sig_type=std_logic lab=xa}
C {lab_pin.sym} 920 2350 0 0 {name=l_MXP2_B sig_type=std_logic lab=VDD}
T {x = NOR(c, enb, kb, invalid)} 960 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2350 0 0 {name=MXP3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2380 0 0 {name=l_MXP3_D sig_type=std_logic lab=xc}
C {lab_pin.sym} 1180 2350 0 1 {name=l_MXP3_G sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 2320 0 0 {name=l_MXP3_S sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 2350 0 0 {name=l_MXP3_B sig_type=std_logic lab=VDD}
T {x = NOR(c, enb, kb, invalid)} 1260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2350 0 0 {name=MXN1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2320 0 0 {name=l_MXN1_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 2350 0 1 {name=l_MXN1_G sig_type=std_logic lab=c}
C {lab_pin.sym} 1520 2380 0 0 {name=l_MXN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2350 0 0 {name=l_MXN1_B sig_type=std_logic lab=VSS}
T {x = NOR(c, enb, kb, invalid)} 1560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MXN2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l_MXN2_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 2600 0 1 {name=l_MXN2_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2630 0 0 {name=l_MXN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l_MXN2_B sig_type=std_logic lab=VSS}
T {x = NOR(c, enb, kb, invalid)} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MXN3 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l_MXN3_D sig_type=std_logic lab=x}
C {lab_pin.sym} 280 2600 0 1 {name=l_MXN3_G sig_type=std_logic lab=kb}
C {lab_pin.sym} 320 2630 0 0 {name=l_MXN3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2600 0 0 {name=l_MXN3_B sig_type=std_logic lab=VSS}
T {x = NOR(c, enb, kb, invalid)} 360 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MIP w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=l_MIP_D sig_type=std_logic lab=dis}
C {lab_pin.sym} 580 2600 0 1 {name=l_MIP_G sig_type=std_logic lab=x}
C {lab_pin.sym} 620 2570 0 0 {name=l_MIP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2600 0 0 {name=l_MIP_B sig_type=std_logic lab=VDD}
T {dis = not x: discharge while invalid or EN low} 660 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MIN w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l_MIN_D sig_type=std_logic lab=dis}
C {lab_pin.sym} 880 2600 0 1 {name=l_MIN_G sig_type=std_logic lab=x}
C {lab_pin.sym} 920 2630 0 0 {name=l_MIN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2600 0 0 {name=l_MIN_B sig_type=std_logic lab=VSS}
T {dis = not x} 960 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MHP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 0 {name=l_MHP1_D sig_type=std_logic lab=ha}
C {lab_pin.sym} 1180 2600 0 1 {name=l_MHP1_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 1220 2570 0 0 {name=l_MHP1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2600 0 0 {name=l_MHP1_B sig_type=std_logic lab=VDD}
T {HOLD_N = NOR(dis, d)} 1260 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MHP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 0 {name=l_MHP2_D sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1480 2600 0 1 {name=l_MHP2_G sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 2570 0 0 {name=l_MHP2_S sig_type=std_logic lab=ha}
C {lab_pin.sym} 1520 2600 0 0 {name=l_MHP2_B sig_type=std_logic lab=VDD}
T {HOLD_N = NOR(dis, d)} 1560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2850 0 0 {name=MHN1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2820 0 0 {name=l_MHN1_D sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} -20 2850 0 1 {name=l_MHN1_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 2880 0 0 {name=l_MHN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2850 0 0 {name=l_MHN1_B sig_type=std_logic lab=VSS}
T {HOLD_N = NOR(dis, d)} 60 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2850 0 0 {name=MHN2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2820 0 0 {name=l_MHN2_D sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 280 2850 0 1 {name=l_MHN2_G sig_type=std_logic lab=d}
C {lab_pin.sym} 320 2880 0 0 {name=l_MHN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2850 0 0 {name=l_MHN2_B sig_type=std_logic lab=VSS}
T {HOLD_N = NOR(dis, d)} 360 2890 0 0 0.2 0.2 {}
T {SUPPLY-LEVEL DETECTOR} 0 3050 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 3200 0 0 {name=RV3 w=0.5e-6 l=1746.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l_RV3_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 3230 0 1 {name=l_RV3_M sig_type=std_logic lab=dv5}
T {top, 4.75 M: dv5 = 0.406 VDD; 8 M in all, nA at ss -40 C} 20 3235 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 3200 0 0 {name=RV2 w=0.5e-6 l=91.9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3170 0 1 {name=l_RV2_P sig_type=std_logic lab=dv5}
C {lab_pin.sym} 300 3230 0 1 {name=l_RV2_M sig_type=std_logic lab=dv3}
T {middle, 0.25 M} 320 3235 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 3200 0 0 {name=RV1 w=0.5e-6 l=1102.9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3170 0 1 {name=l_RV1_P sig_type=std_logic lab=dv3}
C {lab_pin.sym} 600 3230 0 1 {name=l_RV1_M sig_type=std_logic lab=VSS}
T {bottom, 3.0 M: dv3 = 0.375 VDD} 620 3235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3450 0 0 {name=MVP w=0.15u l=7.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3480 0 0 {name=l_MVP_D sig_type=std_logic lab=valid}
C {lab_pin.sym} 580 3450 0 1 {name=l_MVP_G sig_type=std_logic lab=dv5}
C {lab_pin.sym} 620 3420 0 0 {name=l_MVP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3450 0 0 {name=l_MVP_B sig_type=std_logic lab=VDD}
T {valid pull-up, VSG = 0.59 VDD; l sets the switching point} 660 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3450 0 0 {name=MVN w=0.15u l=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3420 0 0 {name=l_MVN_D sig_type=std_logic lab=valid}
C {lab_pin.sym} 880 3450 0 1 {name=l_MVN_G sig_type=std_logic lab=dv3}
C {lab_pin.sym} 920 3480 0 0 {name=l_MVN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 3450 0 0 {name=l_MVN_B sig_type=std_logic lab=VSS}
T {valid pull-down, VGS = 0.375 VDD; the PMOS wins above 0.8 V} 960 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3450 0 0 {name=MVIP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3480 0 0 {name=l_MVIP_D sig_type=std_logic lab=invalid}
C {lab_pin.sym} 1180 3450 0 1 {name=l_MVIP_G sig_type=std_logic lab=valid}
C {lab_pin.sym} 1220 3420 0 0 {name=l_MVIP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3450 0 0 {name=l_MVIP_B sig_type=std_logic lab=VDD}
T {invalid = not valid; minimum size: valid moves on pA at 0.55 V, ss -40 C} 1260 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3450 0 0 {name=MVIN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3420 0 0 {name=l_MVIN_D sig_type=std_logic lab=invalid}
C {lab_pin.sym} 1480 3450 0 1 {name=l_MVIN_G sig_type=std_logic lab=valid}
C {lab_pin.sym} 1520 3480 0 0 {name=l_MVIN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3450 0 0 {name=l_MVIN_B sig_type=std_logic lab=VSS}
T {invalid = not valid; minimum size, small load on valid} 1560 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MXP4 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=l_MXP4_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 3700 0 1 {name=l_MXP4_G sig_type=std_logic lab=invalid}
C {lab_pin.sym} 20 3670 0 0 {name=l_MXP4_S sig_type=std_logic lab=xc}
C {lab_pin.sym} 20 3700 0 0 {name=l_MXP4_B sig_type=std_logic lab=VDD}
T {x = NOR(c, enb, kb, invalid)} 60 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3700 0 0 {name=MXN4 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3670 0 0 {name=l_MXN4_D sig_type=std_logic lab=x}
C {lab_pin.sym} 280 3700 0 1 {name=l_MXN4_G sig_type=std_logic lab=invalid}
C {lab_pin.sym} 320 3730 0 0 {name=l_MXN4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3700 0 0 {name=l_MXN4_B sig_type=std_logic lab=VSS}
T {x = NOR(c, enb, kb, invalid)} 360 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3200 0 0 {name=CV3 model=cap_cmim w=10.75e-6 l=10.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3170 0 1 {name=l_CV3_P sig_type=std_logic lab=dv3}
C {lab_pin.sym} 900 3230 0 1 {name=l_CV3_M sig_type=std_logic lab=VDD}
T {dv3 to VDD; with CV3B a capacitive copy of the divider} 960 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3200 0 0 {name=CV5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 1 {name=l_CV5_P sig_type=std_logic lab=dv5}
C {lab_pin.sym} 1200 3230 0 1 {name=l_CV5_M sig_type=std_logic lab=VDD}
T {dv5 to VDD; with CV5B a capacitive copy of the divider} 1260 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3200 0 0 {name=CV3B model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3170 0 1 {name=l_CV3B_P sig_type=std_logic lab=dv3}
C {lab_pin.sym} 1500 3230 0 1 {name=l_CV3B_M sig_type=std_logic lab=VSS}
T {dv3 to VSS; four times the rhigh's own capacitance, so the cap corner holds the ratio} 1560 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3450 0 0 {name=CV5B model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3420 0 1 {name=l_CV5B_P sig_type=std_logic lab=dv5}
C {lab_pin.sym} 0 3480 0 1 {name=l_CV5B_M sig_type=std_logic lab=VSS}
T {dv5 to VSS, same reason} 60 3490 0 0 0.2 0.2 {}
