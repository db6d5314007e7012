v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bor_reference: diode-connected long NMOS} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -100 0 0 {name=p3 lab=IB}
C {iopin.sym} 240 -100 0 0 {name=p4 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MR1 w=1.6u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_MR1_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 100 0 1 {name=l_MR1_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l_MR1_S sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l_MR1_B sig_type=std_logic lab=VSS}
T {unit 1.6/10, five in series: flat VREF(T) at 1.05 V} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MR2 w=1.6u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_MR2_D sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 100 0 1 {name=l_MR2_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 130 0 0 {name=l_MR2_S sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 100 0 0 {name=l_MR2_B sig_type=std_logic lab=VSS}
T {unit 1.6/10, five in series: flat VREF(T) at 1.05 V} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MR3 w=1.6u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_MR3_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 100 0 1 {name=l_MR3_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 130 0 0 {name=l_MR3_S sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 100 0 0 {name=l_MR3_B sig_type=std_logic lab=VSS}
T {unit 1.6/10, five in series: flat VREF(T) at 1.05 V} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MR4 w=1.6u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_MR4_D sig_type=std_logic lab=s3}
C {lab_pin.sym} 880 100 0 1 {name=l_MR4_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 130 0 0 {name=l_MR4_S sig_type=std_logic lab=s4}
C {lab_pin.sym} 920 100 0 0 {name=l_MR4_B sig_type=std_logic lab=VSS}
T {unit 1.6/10, five in series: flat VREF(T) at 1.05 V} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MR5 w=1.6u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l_MR5_D sig_type=std_logic lab=s4}
C {lab_pin.sym} 1180 100 0 1 {name=l_MR5_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 130 0 0 {name=l_MR5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l_MR5_B sig_type=std_logic lab=VSS}
T {unit 1.6/10, five in series: flat VREF(T) at 1.05 V} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RO w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l_RO_P sig_type=std_logic lab=IB}
C {lab_pin.sym} 1500 130 0 1 {name=l_RO_M sig_type=std_logic lab=VREF}
T {output tap, ~1k, no DC current (gate load); lets IB and VREF be separate ports} 1560 140 0 0 0.2 0.2 {}
