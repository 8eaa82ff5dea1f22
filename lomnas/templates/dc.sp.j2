* lna dc: supply current, output level, follower share and saturation margin ({{ generator }})
Vdd vdd 0 {vdd}
* bias tee termination, ideal, bench only
Rtee in 0 10meg
Cl out 0 {{ load_pf }}p
Xdut in out vdd 0 lna

.control
set num_threads=1
op
let idd_ua = -i(Vdd)*1e6
echo "idd_ua = $&idd_ua"
let vout_v = v(out)
echo "vout_v = $&vout_v"
.endc
.end
