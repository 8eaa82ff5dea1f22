* three resistors and a capacitor in place of the lna, for the hand calculation of the noise split
.subckt lna in out vdd vss
RF in out 1k
RB2 in vss 60
RB3 out vss 5k
C1 in vss 5p
.ends
