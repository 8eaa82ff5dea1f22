* a small stand-in for the lna: follower M4 over M3, a diode load, a transistor in triode and a
* supply-referenced diode MB on vb
.subckt lna in out vdd vss
XM4 vdd g4 out vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 out
+ bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMT tri g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOFF vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Rg4 vdd g4 1k
Rtri vdd tri 100k
Rb1 vdd bias 30k
Rb2 bias vss 20k
XMB vb vb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 m=1
Rref vb vss 100k
.ends
