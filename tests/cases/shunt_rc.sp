* noisy 50 ohm in series with 10 pF from the input to ground, with a buffered output, in place of the lna
.subckt lna in out vdd vss
Rp in mid 50
Cp mid vss 10p
Ebuf out vss in vss 1
.ends
