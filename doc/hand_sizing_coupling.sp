* lna coupling of C1, C2 and C3 on the schematic at tt: the gate feeds of doc/hand_sizing.rst
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/lna/lna.spice
.temp 27
Vdd vdd 0 1.2
Vsrc src 0 dc 0 ac 1
Rs src a 50
Cc a in 1u
Rtee in 0 10meg
Cl out 0 0.2p
Xdut in out vdd 0 lna

.control
set num_threads=1
ac lin 3 100meg 600meg
let g2_over_x = abs(v(xdut.g2)/v(in))
let g5_over_x = abs(v(xdut.g5)/v(in))
let g4_over_y = abs(v(xdut.g4)/v(xdut.y))
print g2_over_x g5_over_x g4_over_y
.endc
.end
