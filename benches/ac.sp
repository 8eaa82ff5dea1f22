* lna ac: gain at 250 MHz, upper -3 dB frequency, S11 from 100 to 600 MHz
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rs src a 50
* off-chip coupling capacitor and bias tee, ideal, bench only
Cc a in 1u
Rtee in 0 10meg
Cl out 0 0.2p
Xdut in out vdd 0 lna

.control
set num_threads=1
ac dec 200 10meg 5g

* voltage gain from the input pin
let gain = abs(v(out)/v(in))
meas ac gain_250 find gain at=250e6
let gain_db = db(gain_250)
echo "gain_db = $&gain_db"

* upper -3 dB frequency, searched upward from 250 MHz
let gain_limit = gain_250/sqrt(2)
meas ac f3db when gain=gain_limit fall=1 from=250e6
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"

* S11 = 2 v(in)/v(src) - 1 behind 50 ohm
let s11_db = db(2*v(in)/v(src) - 1)
meas ac s11_max max s11_db from=100e6 to=600e6
echo "s11_max_db = $&s11_max"
.endc
.end
