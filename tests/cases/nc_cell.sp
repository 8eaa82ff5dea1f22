* a small extracted-style lna: M5 in three fingers on their own pieces of vdd, out and g5, one with
* drain and source swapped and one on a continuation line; XM5 is the inverter's pmos, a decoy
.subckt lna in out vdd vss
XM5 y__1 g2 vdd__1 vdd sg13_lv_pmos w=2.39u l=0.18u
X3 vdd__3 g5__1 out__1 vdd__label1 sg13_lv_pmos w=3.82u l=0.15u pre_layout=0
X7 out__2 g5__2 vdd__4 vdd sg13_lv_pmos w=3.82u
+ l=0.15u pre_layout=0
X9 vdd__5 g5 out vdd sg13_lv_pmos w=3.82u l=0.15u pre_layout=0
X11 r r vdd__6 vdd sg13_lv_pmos w=2.03u l=0.15u
X12 vdd__7 vdd__7 vdd__7 vdd sg13_lv_pmos w=3.82u l=0.15u
X13 out__3 in vss vss sg13_lv_nmos w=3.94u l=0.18u
X14 vdd g4 out__4 vss sg13_lv_nmos w=2.32u l=0.25u
X15 y in__1 vss vss sg13_lv_nmos w=3.86u l=0.18u
R1 out out__1 2.5
R2 out out__2 3.1
C1 g5 in 1p
.ends

.subckt other vdd out
X3 vdd g5 out vdd sg13_lv_pmos w=1u l=0.15u
.ends
