v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.30u w=300u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -70 {lab=y}
C {lab_pin.sym} 20 -70 1 0 {name=l_M1_d sig_type=std_logic lab=y}
N -20 0 -60 0 {lab=in}
C {lab_pin.sym} -60 0 0 0 {name=l_M1_g sig_type=std_logic lab=in}
N 20 30 20 70 {lab=vss}
C {lab_pin.sym} 20 70 3 0 {name=l_M1_s sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=M2 l=0.18u w=240u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 70 {lab=y}
C {lab_pin.sym} 300 70 3 0 {name=l_M2_d sig_type=std_logic lab=y}
N 260 0 220 0 {lab=g2}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_g sig_type=std_logic lab=g2}
N 300 -30 300 -70 {lab=vdd}
C {lab_pin.sym} 300 -70 1 0 {name=l_M2_s sig_type=std_logic lab=vdd}
N 300 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l_M2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RF w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 560 -30 560 -70 {lab=in}
C {lab_pin.sym} 560 -70 1 0 {name=l_RF_p sig_type=std_logic lab=in}
N 560 30 560 70 {lab=y}
C {lab_pin.sym} 560 70 3 0 {name=l_RF_m sig_type=std_logic lab=y}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
N 840 -30 840 -70 {lab=g2}
C {lab_pin.sym} 840 -70 1 0 {name=l_C1_c0 sig_type=std_logic lab=g2}
N 840 30 840 70 {lab=in}
C {lab_pin.sym} 840 70 3 0 {name=l_C1_c1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RB1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1120 -30 1120 -70 {lab=vb}
C {lab_pin.sym} 1120 -70 1 0 {name=l_RB1_p sig_type=std_logic lab=vb}
N 1120 30 1120 70 {lab=g2}
C {lab_pin.sym} 1120 70 3 0 {name=l_RB1_m sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.30u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -70 {lab=out}
C {lab_pin.sym} 1420 -70 1 0 {name=l_M3_d sig_type=std_logic lab=out}
N 1380 0 1340 0 {lab=in}
C {lab_pin.sym} 1340 0 0 0 {name=l_M3_g sig_type=std_logic lab=in}
N 1420 30 1420 70 {lab=vss}
C {lab_pin.sym} 1420 70 3 0 {name=l_M3_s sig_type=std_logic lab=vss}
N 1420 0 1460 0 {lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.42u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 250 20 290 {lab=out}
C {lab_pin.sym} 20 290 3 0 {name=l_M5_d sig_type=std_logic lab=out}
N -20 220 -60 220 {lab=g5}
C {lab_pin.sym} -60 220 0 0 {name=l_M5_g sig_type=std_logic lab=g5}
N 20 190 20 150 {lab=vdd}
C {lab_pin.sym} 20 150 1 0 {name=l_M5_s sig_type=std_logic lab=vdd}
N 20 220 60 220 {lab=vdd}
C {lab_pin.sym} 60 220 0 1 {name=l_M5_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 280 220 0 0 {name=C2 model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
N 280 190 280 150 {lab=g5}
C {lab_pin.sym} 280 150 1 0 {name=l_C2_c0 sig_type=std_logic lab=g5}
N 280 250 280 290 {lab=in}
C {lab_pin.sym} 280 290 3 0 {name=l_C2_c1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 560 220 0 0 {name=RB2 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
N 560 190 560 150 {lab=r}
C {lab_pin.sym} 560 150 1 0 {name=l_RB2_p sig_type=std_logic lab=r}
N 560 250 560 290 {lab=g5}
C {lab_pin.sym} 560 290 3 0 {name=l_RB2_m sig_type=std_logic lab=g5}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M3R l=0.30u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 190 860 150 {lab=r}
C {lab_pin.sym} 860 150 1 0 {name=l_M3R_d sig_type=std_logic lab=r}
N 820 220 780 220 {lab=in}
C {lab_pin.sym} 780 220 0 0 {name=l_M3R_g sig_type=std_logic lab=in}
N 860 250 860 290 {lab=vss}
C {lab_pin.sym} 860 290 3 0 {name=l_M3R_s sig_type=std_logic lab=vss}
N 860 220 900 220 {lab=vss}
C {lab_pin.sym} 900 220 0 1 {name=l_M3R_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=M5R l=0.42u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 250 1140 290 {lab=r}
C {lab_pin.sym} 1140 290 3 0 {name=l_M5R_d sig_type=std_logic lab=r}
N 1100 220 1060 220 {lab=r}
C {lab_pin.sym} 1060 220 0 0 {name=l_M5R_g sig_type=std_logic lab=r}
N 1140 190 1140 150 {lab=vdd}
C {lab_pin.sym} 1140 150 1 0 {name=l_M5R_s sig_type=std_logic lab=vdd}
N 1140 220 1180 220 {lab=vdd}
C {lab_pin.sym} 1180 220 0 1 {name=l_M5R_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=M4 l=0.13u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 190 1420 150 {lab=vdd}
C {lab_pin.sym} 1420 150 1 0 {name=l_M4_d sig_type=std_logic lab=vdd}
N 1380 220 1340 220 {lab=g4}
C {lab_pin.sym} 1340 220 0 0 {name=l_M4_g sig_type=std_logic lab=g4}
N 1420 250 1420 290 {lab=out}
C {lab_pin.sym} 1420 290 3 0 {name=l_M4_s sig_type=std_logic lab=out}
N 1420 220 1460 220 {lab=vss}
C {lab_pin.sym} 1460 220 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C3 model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
N 0 410 0 370 {lab=g4}
C {lab_pin.sym} 0 370 1 0 {name=l_C3_c0 sig_type=std_logic lab=g4}
N 0 470 0 510 {lab=y}
C {lab_pin.sym} 0 510 3 0 {name=l_C3_c1 sig_type=std_logic lab=y}
C {sg13g2_pr/rppd.sym} 280 440 0 0 {name=RB3 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
N 280 410 280 370 {lab=vdd}
C {lab_pin.sym} 280 370 1 0 {name=l_RB3_p sig_type=std_logic lab=vdd}
N 280 470 280 510 {lab=g4}
C {lab_pin.sym} 280 510 3 0 {name=l_RB3_m sig_type=std_logic lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=MB l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 470 580 510 {lab=vb}
C {lab_pin.sym} 580 510 3 0 {name=l_MB_d sig_type=std_logic lab=vb}
N 540 440 500 440 {lab=vb}
C {lab_pin.sym} 500 440 0 0 {name=l_MB_g sig_type=std_logic lab=vb}
N 580 410 580 370 {lab=vdd}
C {lab_pin.sym} 580 370 1 0 {name=l_MB_s sig_type=std_logic lab=vdd}
N 580 440 620 440 {lab=vdd}
C {lab_pin.sym} 620 440 0 1 {name=l_MB_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=RREF w=0.5u l=168u model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 410 840 370 {lab=vb}
C {lab_pin.sym} 840 370 1 0 {name=l_RREF_p sig_type=std_logic lab=vb}
N 840 470 840 510 {lab=vss}
C {lab_pin.sym} 840 510 3 0 {name=l_RREF_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 440 0 0 {name=CB model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1120 410 1120 370 {lab=vb}
C {lab_pin.sym} 1120 370 1 0 {name=l_CB_c0 sig_type=std_logic lab=vb}
N 1120 470 1120 510 {lab=vdd}
C {lab_pin.sym} 1120 510 3 0 {name=l_CB_c1 sig_type=std_logic lab=vdd}
N -360 0 -320 0 {lab=in}
C {ipin.sym} -360 0 0 0 {name=p1 lab=in}
N -360 60 -400 60 {lab=out}
C {opin.sym} -360 60 0 0 {name=p2 lab=out}
N -360 120 -400 120 {lab=vdd}
C {iopin.sym} -360 120 0 0 {name=p3 lab=vdd}
N -360 180 -400 180 {lab=vss}
C {iopin.sym} -360 180 0 0 {name=p4 lab=vss}
