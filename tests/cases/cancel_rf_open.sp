* the cell of cancel_rf_three.sp with its middle segment missing: RF is open between net_1 and
* net_2
.subckt lna in out vdd vss
XM1 y in vss vss sg13_lv_nmos w=15.44u l=0.18u ng=4 m=1
XM2 y in vdd vdd sg13_lv_pmos w=19.12u l=0.18u ng=8 m=1
XRF1 in net_1 vss rppd w=1u l=0.27u m=1 b=0
XRF3 y net_2__a_2 vss rppd w=1u l=0.27u m=1 b=0
Rw1 net_1 net_1__a_1 2.1
Rw2 net_2 net_2__a_2 1.7
XM3 out in vss vss sg13_lv_nmos w=7.88u l=0.18u ng=2 m=1
XM4 vdd g4 out vss sg13_lv_nmos w=4.64u l=0.25u ng=2 m=1
XM5 out g5 vdd vdd sg13_lv_pmos w=3.82u l=0.15u ng=1 m=1
XRB3 vdd g4 vss rppd w=0.5u l=20u m=1 b=0
Rg4 g4 vss 40k
Rg5 vdd g5 40k
Rg5b g5 vss 50k
.ends
