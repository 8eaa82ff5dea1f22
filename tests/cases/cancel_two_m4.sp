* two candidates for M4: nmos between vdd and out on g4 and on g9
.subckt lna in out vdd vss
XM1 y in vss vss sg13_lv_nmos w=15.44u l=0.18u ng=4 m=1
XM2 y in vdd vdd sg13_lv_pmos w=19.12u l=0.18u ng=8 m=1
XRF in y vss rppd w=1u l=0.81u m=1 b=0
XM3 out in vss vss sg13_lv_nmos w=7.88u l=0.18u ng=2 m=1
X4 vdd__1 g4 out vss sg13_lv_nmos w=2.32u l=0.25u ng=1 m=1
X5 out__1 g9 vdd vss sg13_lv_nmos w=2.32u l=0.25u ng=1 m=1
XM5 out g5 vdd vdd sg13_lv_pmos w=3.82u l=0.15u ng=1 m=1
XRB3 vdd g4 vss rppd w=0.5u l=20u m=1 b=0
Rg4 g4 vss 40k
Rg9 g9 vss 40k
Rw1 vdd vdd__1 0.5
Rw2 out out__1 0.5
Rg5 vdd g5 40k
Rg5b g5 vss 50k
.ends
