v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_bias: beta multiplier, triode-NMOS degeneration} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} 240 -100 0 0 {name=p4 lab=IB_REF}
C {iopin.sym} 320 -100 0 0 {name=p5 lab=IB_COMP}
C {iopin.sym} 400 -100 0 0 {name=p6 lab=IB_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_M1_D sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 100 0 1 {name=l_M1_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 130 0 0 {name=l_M1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {unit leg, 2/2 long for matching, weak inversion at 250 nA} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_M2_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 280 100 0 1 {name=l_M2_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 130 0 0 {name=l_M2_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 100 0 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {K=8 units: dVgs = n*UT*ln8 across degeneration} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MT w=0.5u l=52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_MT_D sig_type=std_logic lab=vr}
C {lab_pin.sym} 580 100 0 1 {name=l_MT_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 130 0 0 {name=l_MT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l_MT_B sig_type=std_logic lab=VSS}
T {degeneration in triode, gate at VDD: conductance tracks mobility, 52u sets 250 nA} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M3 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l_M3_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 880 100 0 1 {name=l_M3_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 920 70 0 0 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 100 0 0 {name=l_M3_B sig_type=std_logic lab=VDD}
T {mirror, L=4u for low lambda at ~0.5 V Vsd} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M4 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l_M4_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 1180 100 0 1 {name=l_M4_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 70 0 0 {name=l_M4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l_M4_B sig_type=std_logic lab=VDD}
T {mirror diode} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M5 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l_M5_D sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} 1480 100 0 1 {name=l_M5_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 70 0 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 100 0 0 {name=l_M5_B sig_type=std_logic lab=VDD}
T {1:1 output 250 nA} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M6 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l_M6_D sig_type=std_logic lab=IB_COMP}
C {lab_pin.sym} -20 350 0 1 {name=l_M6_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 320 0 0 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l_M6_B sig_type=std_logic lab=VDD}
T {1:1 output 250 nA} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 0 {name=l_M7_D sig_type=std_logic lab=IB_HOLD}
C {lab_pin.sym} 280 350 0 1 {name=l_M7_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 320 0 0 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 350 0 0 {name=l_M7_B sig_type=std_logic lab=VDD}
T {1:1 output 250 nA} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MI1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 380 0 0 {name=l_MI1_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 350 0 1 {name=l_MI1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 320 0 0 {name=l_MI1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 350 0 0 {name=l_MI1_B sig_type=std_logic lab=VDD}
T {EN inverter} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MI2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l_MI2_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 350 0 1 {name=l_MI2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 380 0 0 {name=l_MI2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 350 0 0 {name=l_MI2_B sig_type=std_logic lab=VSS}
T {EN inverter} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=MC1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 380 0 0 {name=l_MC1_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 1180 350 0 1 {name=l_MC1_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 320 0 0 {name=l_MC1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 350 0 0 {name=l_MC1_B sig_type=std_logic lab=VDD}
T {clamp: EN low pulls vp to VDD, long for low leakage when off} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MC2 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l_MC2_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 1480 350 0 1 {name=l_MC2_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 380 0 0 {name=l_MC2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 350 0 0 {name=l_MC2_B sig_type=std_logic lab=VSS}
T {clamp: EN low pulls vn to VSS, long for low leakage when off} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS1 w=0.15u l=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_MS1_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 600 0 1 {name=l_MS1_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 570 0 0 {name=l_MS1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MS1_B sig_type=std_logic lab=VDD}
T {start-up weak pull-up, L=50u keeps it well under the M1-mirror sink} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MS2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_MS2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 280 600 0 1 {name=l_MS2_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 630 0 0 {name=l_MS2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l_MS2_B sig_type=std_logic lab=VSS}
T {senses loop current, 4x the M1 density, holds x near VSS once running} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MS3_D sig_type=std_logic lab=ns}
C {lab_pin.sym} 580 600 0 1 {name=l_MS3_G sig_type=std_logic lab=x}
C {lab_pin.sym} 620 630 0 0 {name=l_MS3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MS3_B sig_type=std_logic lab=VSS}
T {injector, 0.15/10 so that it leaks well under 1 nA at ff, 125 C} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MS4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l_MS4_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 880 600 0 1 {name=l_MS4_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 630 0 0 {name=l_MS4_S sig_type=std_logic lab=ns}
C {lab_pin.sym} 920 600 0 0 {name=l_MS4_B sig_type=std_logic lab=VSS}
T {start-up disabled when EN low} 960 640 0 0 0.2 0.2 {}
