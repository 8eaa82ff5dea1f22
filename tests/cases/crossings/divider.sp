* divider: its ratio, the supply and the temperature that reach the deck
Vdd vdd 0 {vdd}
Xdut 0 out vdd 0 lna
* 1 mA into 1 kOhm of 1 %/K, so v(t) reads the temperature
I1 0 t 1m
R3 t 0 1k tc1=0.01
.control
op
let ratio = v(out)/v(vdd)
echo "ratio = $&ratio"
let vdd_v = v(vdd)
echo "vdd_v = $&vdd_v"
let temp_c = (v(t) - 1)/0.01 + 27
echo "temp_c = $&temp_c"
wrdata ratio.dat ratio
.endc
.end
