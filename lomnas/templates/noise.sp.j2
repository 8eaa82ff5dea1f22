* lna noise: noise figure from {{ low_mhz }} to {{ high_mhz }} MHz against a {{ rs }} ohm source at 290 K ({{ generator }})
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
* Keep the source resistor noiseless, because NF is defined against T0 = 290 K at every corner.
Rs src a {{ rs }} noisy=0
* off-chip coupling capacitor and bias tee, ideal, bench only
Cc a in 1u
Rtee in 0 10meg
Cl out 0 {{ load_pf }}p
Xdut in out vdd 0 lna

.control
set num_threads=1
noise v(out) Vsrc lin {{ points }} {{ low_hz }} {{ high_hz }}
setplot noise1

* F = 1 + remaining input-referred noise over 4 k T0 RS
let source_noise = 4*1.380649e-23*290*{{ rs }}
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
let nf_max_db = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
{% if nf_index is none %}
* {{ nf_mhz }} MHz falls between the sweep's points, so one more analysis runs there alone. The
* NF takes its one point as a whole vector, because let reads nothing from index 0 of it.
noise v(out) Vsrc lin 1 {{ nf_hz }} {{ nf_hz }}
setplot noise3
let nf_300_db = 10*log10(1 + inoise_spectrum^2/noise1.source_noise)
{% else -%}
let nf_300_db = nf_db[{{ nf_index }}]
{% endif -%}
echo "nf_300_db = $&nf_300_db"
.endc
.end
