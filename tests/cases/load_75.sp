* 75 ohm input load with a buffered RC output (1 kOhm into the bench's 0.2 pF), in place of the lna
.subckt lna in out vdd vss
Rin in vss 75
Ebuf buf vss in vss 1
Rout buf out 1k
.ends
