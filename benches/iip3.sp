* lna iip3: two tones at 245 and 255 MHz, each at -40 dBm available from 50 ohm, and the output's spectrum (benches/iip3.py)
.param pin_dbm=-40
* peak of each tone behind RS for the available power P = a^2/(8 RS)
.param tone = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
Vdd vdd 0 {vdd}
Vtone1 src tone2 dc 0 sin(0 {tone} 245meg)
Vtone2 tone2 0 dc 0 sin(0 {tone} 255meg)
Rs src a 50
* off-chip coupling capacitor and bias tee, ideal, bench only
Cc a in 1u
Rtee in 0 10meg
Cl out 0 0.2p
Xdut in out vdd 0 lna

* 20 ns for the tones to settle from the operating point, then 200 ns on a 50 ps step: two
* periods of the 10 MHz beat, and one of the 5 MHz that all four frequencies are multiples of
.control
set num_threads=1
tran 50p 220n 20n 50p
linearize v(src) v(in) v(out)
set filetype=ascii
write iip3.raw v(src) v(in) v(out)
.endc
.end
