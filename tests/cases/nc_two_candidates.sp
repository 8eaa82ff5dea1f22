* two candidates for M5: pmos between vdd and out on g5 and on g9
.subckt lna in out vdd vss
X3 vdd__3 g5__1 out__1 vdd sg13_lv_pmos w=3.82u l=0.15u
X7 out__2 g9 vdd__4 vdd sg13_lv_pmos w=3.82u l=0.15u
X9 vdd__5 g5 out vdd sg13_lv_pmos w=3.82u l=0.15u
X13 out__3 in vss vss sg13_lv_nmos w=3.94u l=0.18u
.ends
