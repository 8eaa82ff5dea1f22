* lna ac: gain at {{ gain_mhz }} MHz, upper -3 dB frequency, S11 from {{ low_mhz }} to {{ high_mhz }} MHz ({{ generator }})
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rs src a {{ rs }}
* off-chip coupling capacitor and bias tee, ideal, bench only
Cc a in 1u
Rtee in 0 10meg
Cl out 0 {{ load_pf }}p
Xdut in out vdd 0 lna

.control
set num_threads=1
ac dec 200 {{ sweep_start }} {{ sweep_stop }}

* voltage gain from the input pin
let gain = abs(v(out)/v(in))
meas ac gain_mid find gain at={{ gain_hz }}
let gain_db = db(gain_mid)
echo "gain_db = $&gain_db"

* upper -3 dB frequency, searched upward from {{ gain_mhz }} MHz
let gain_limit = gain_mid/sqrt(2)
meas ac f3db when gain=gain_limit fall=1 from={{ gain_hz }}
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"

* S11 = 2 v(in)/v(src) - 1 behind {{ rs }} ohm
let s11_db = db(2*v(in)/v(src) - 1)
meas ac s11_max max s11_db from={{ low_hz }} to={{ high_hz }}
echo "s11_max_db = $&s11_max"
.endc
.end
