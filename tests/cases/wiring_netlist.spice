* extracted-style netlist for the wiring tests: pieces of a net are net__piece
.subckt lna in__t1 out__t1 vdd__t1 vss__t1
X0 vss__t1 in__t2 y__a1 vss__t2 sg13_lv_nmos w=3.98u l=0.35u
R0 y__a1 y__a2 12.5
C0 y__a1 vss__t1 1.5f
C1 y__a2 vdd__t3 2.5e-15
C2 y__a1 in__t7 0.75f
C3 in__t2 y__a2 0.25f
C4 y__a1 y__a2 9f
C5 out__t1 xnmos_m1_a/d 4e-15
c6 g2__b1 g5__b2 3.0e-16
C7 vdd__t1 vss__t2 7f
.ends
