* lna as a divider: rppd from vdd to out and 2 kOhm to vss, so the ratio follows the rppd corner
.subckt lna in out vdd vss
XR1 vdd out vss rppd w=0.5u l=5u
R2 out vss 2k
.ends
