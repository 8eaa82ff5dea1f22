* memoryless cubic, y = a1 x - a3 x^3 of the pin voltage, in place of the lna
* A 50 ohm input matches the source, so the pin sees half the source's voltage. IIP3 is where
* a1 A = (3/4) a3 A^3, A^2 = 4 a1/(3 a3) = 0.01 V^2 at the pin, a source peak of 2 A = 0.2 V and
* an available power of (2 A)^2/(8 x 50 ohm) = 0.1 mW, -10 dBm.
.subckt lna in out vdd vss
.param a1=4 a3=533.3333333
Rin in vss 50
Bout out vss v = a1*v(in, vss) - a3*v(in, vss)*v(in, vss)*v(in, vss)
.ends
