* the lna without M5: pmos on vdd only to y, r and a dummy, nmos between vdd and out
.subckt lna in out vdd vss
XM5 y__1 g2 vdd__1 vdd sg13_lv_pmos w=2.39u l=0.18u
X11 r r vdd__6 vdd sg13_lv_pmos w=2.03u l=0.15u
X12 vdd__7 vdd__7 vdd__7 vdd sg13_lv_pmos w=3.82u l=0.15u
X13 out__3 in vss vss sg13_lv_nmos w=3.94u l=0.18u
X14 vdd g5 out__4 vss sg13_lv_nmos w=2.32u l=0.25u
.ends
