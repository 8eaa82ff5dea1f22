* the cell of cancel_cell.sp as extraction may write it: M4 in two fingers on their own pieces of
* vdd, g4 and out, the second with drain and source swapped, and M3 on a continuation line
.subckt lna in out vdd vss
X1 y in vss vss sg13_lv_nmos w=15.44u l=0.18u ng=4 m=1
X2 y in vdd vdd sg13_lv_pmos w=19.12u l=0.18u ng=8 m=1
X3 in y vss rppd w=1u l=0.81u m=1 b=0
X4 out in vss vss sg13_lv_nmos
+ w=7.88u l=0.18u ng=2 m=1
X5 vdd__1 g4__1 out__1 vss sg13_lv_nmos w=2.32u l=0.25u ng=1 m=1
X6 out__2 g4__2 vdd__2 vss sg13_lv_nmos w=2.32u l=0.25u ng=1 m=1
X7 out g5 vdd vdd sg13_lv_pmos w=3.82u l=0.15u ng=1 m=1
X8 vdd g4 vss rppd w=0.5u l=20u m=1 b=0
Rw1 vdd vdd__1 0.5
Rw2 vdd vdd__2 0.5
Rw3 g4 g4__1 1.5
Rw4 g4 g4__2 1.5
Rw5 out out__1 0.5
Rw6 out out__2 0.5
Rg4 g4 vss 40k
Rg5 vdd g5 40k
Rg5b g5 vss 50k
.ends
