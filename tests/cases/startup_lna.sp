* lna netlisted by xschem from design/lna/lna.sch, with the resistor reference replaced by the threshold-referenced one (MB2, MR1, MR2, RREF, MS1 to MS3)
.subckt lna in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 y in vss vss sg13_lv_nmos w=287.28u l=0.25u ng=72 m=1
XM2 y g2 vdd vdd sg13_lv_pmos w=441.28u l=0.25u ng=112 m=1
XRF in y vss rppd w=0.5u l=0.51u m=1 b=0
XC1 g2 in cap_cmim w=30u l=30u m=5
XRB1 vb g2 vss rppd w=0.5u l=3.87u m=1 b=0
XM3 out in vss vss sg13_lv_nmos w=129.2u l=0.3u ng=34 m=1
XM5 out g5 vdd vdd sg13_lv_pmos w=95.76u l=0.13u ng=24 m=1
XC2 g5 in cap_cmim w=30u l=30u m=1
XRB2 r g5 vss rppd w=0.5u l=468.73u m=1 b=0
XM3R r in vss vss sg13_lv_nmos w=7.6u l=0.3u ng=2 m=1
XM5R r r vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 m=1
XM4 vdd g4 out vss sg13_lv_nmos w=2.88u l=0.15u ng=2 m=1
XC3 g4 y cap_cmim w=30u l=30u m=1
XRB3 vdd g4 vss rppd w=0.5u l=539.88u m=1 b=0
XMB vb vb vdd vdd sg13_lv_pmos w=15.76u l=0.25u ng=4 m=1
XMB2 ry vb vdd vdd sg13_lv_pmos w=7.88u l=0.25u ng=2 m=1
XMR1 ry rx vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMR2 vb ry rx vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XRREF rx vss vss rppd w=0.5u l=80u m=1 b=0
XMS3 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2 st rx vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMS1 vdd st ry vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCB vb vdd cap_cmim w=30u l=30u m=1
.ends
