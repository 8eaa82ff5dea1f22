* lna start-up: reference current through a supply ramp from zero, its settling, the injector's share and the overshoot
* The transient starts from the operating point at 0 V, with no initial conditions, so the
* reference has to start by itself.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
* bias tee DC port, ideal, no coupling capacitor
Rtee in 0 10meg
Cl out 0 0.2p
Xdut in out vdd 0 lna
* Gear integration: on the 50 ns step the trapezoidal rule read the overshoot at ss_cold as
* 2.15 % against 0.75 % on a 1 ns step, and stopped on a too small step at ss, -40 C, 1.14 V;
* gear on 50 ns agrees with the 1 ns runs within 0.01 points (doc/crossings.rst).
.options method=gear
.tran 50n {stop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat all
.endc
.end
