* matched resistive T pad of loss 2 (3.01 dB) in 50 ohm, in place of the lna
* The 50 ohm termination stands for the next stage and is noiseless, so NF is the pad's alone.
.subckt lna in out vdd vss
R1 in mid 8.57864
R2 mid vss 141.421
R3 mid out 8.57864
Rload out vss 50 noisy=0
.ends
