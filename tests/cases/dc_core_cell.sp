* a small stand-in for the lna with its seven core devices, M2, M5 and M5R diode-connected, in
* held by a source, a transistor in triode and a supply-referenced diode MB on vb
.subckt lna in out vdd vss
XM1 y in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM2 y g2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
Rg2 g2 y 1k
XM4 vdd g4 out vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 out
+ in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM5 out g5 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
Rg5 g5 out 1k
XM3R r in vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XM5R r r vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMT tri g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOFF vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Rg4 vdd g4 1k
Rtri vdd tri 100k
Vbias in vss 0.5
XMB vb vb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 m=1
Rref vb vss 100k
.ends
