* the lna's schematic netlist (make netlist, xschem on design/lna/lna.sch of commit 1b06738) with RF's end at y moved to a net of its own, rf_open, so that RF hangs from in only
.subckt lna in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 y in vss vss sg13_lv_nmos w=177.56u l=0.18u ng=46 m=1
XM2 y g2 vdd vdd sg13_lv_pmos w=353.72u l=0.18u ng=148 m=1
XRF in rf_open vss rppd w=1u l=0.81u m=1 b=0
XC1 g2 in cap_cmim w=30u l=30u m=4
XRB1 vb g2 vss rppd w=0.5u l=509.46u m=1 b=0
XM3 out in vss vss sg13_lv_nmos w=118.2u l=0.18u ng=30 m=1
XM5 out g5 vdd vdd sg13_lv_pmos w=45.84u l=0.15u ng=12 m=1
XC2 g5 in cap_cmim w=30u l=30u m=2
XRB2 r g5 vss rppd w=0.5u l=129.84u m=1 b=0
XM3R r in vss vss sg13_lv_nmos w=7.88u l=0.18u ng=2 m=1
XM5R r r vdd vdd sg13_lv_pmos w=8.12u l=0.15u ng=4 m=1
XM4 vdd g4 out vss sg13_lv_nmos w=4.64u l=0.25u ng=2 m=1
XC3 g4 y cap_cmim w=30u l=30u m=2
XRB3 vdd g4 vss rppd w=0.5u l=134.58u m=1 b=0
XMB vb vb vdd vdd sg13_lv_pmos w=14.34u l=0.18u ng=6 m=1
XRREF rx vss vss rppd w=0.5u l=68.19u m=1 b=0
XMB2 ry vb vdd vdd sg13_lv_pmos w=4.78u l=0.18u ng=2 m=1
XMR1 ry rx vss vss sg13_lv_nmos w=1.29u l=1u ng=1 m=1
XMR2 vb ry rx vss sg13_lv_nmos w=5.58u l=0.5u ng=2 m=1
XMS1 vdd st ry vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS2 st rx vss vss sg13_lv_nmos w=1.29u l=1u ng=1 m=1
XMS3 st vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1
.ends
