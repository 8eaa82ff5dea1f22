v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in sim_pinnumber=1}
T {in} -75 -6 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=2}
T {out} 75 -6 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout sim_pinnumber=3}
T {vdd} 0 -41 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=4}
T {vss} 0 19 0 0 0.2 0.2 {}
T {@symname} -75 -65 0 0 0.3 0.3 {}
T {@name} -75 45 0 0 0.2 0.2 {}
