* one pmos between vdd and out, with its gate on a net other than g5
.subckt lna in out vdd vss
X3 vdd__3 bias out__1 vdd sg13_lv_pmos w=3.82u l=0.15u
X13 out__3 in vss vss sg13_lv_nmos w=3.94u l=0.18u
.ends
