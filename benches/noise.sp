* lna noise: noise figure from 100 to 600 MHz against a 50 ohm source at 290 K
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
* Keep the source resistor noiseless, because NF is defined against T0 = 290 K at every corner.
Rs src a 50 noisy=0
* off-chip coupling capacitor and bias tee, ideal, bench only
Cc a in 1u
Rtee in 0 10meg
Cl out 0 0.2p
Xdut in out vdd 0 lna

.control
set num_threads=1
noise v(out) Vsrc lin 51 100meg 600meg
setplot noise1

* F = 1 + remaining input-referred noise over 4 k T0 RS
let source_noise = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
let nf_max_db = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
let nf_300_db = nf_db[20]
echo "nf_300_db = $&nf_300_db"
.endc
.end
