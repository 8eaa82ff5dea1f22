# the hand-sized v0 block of design/lna written as a sizing.toml, for the tests of lomnas check
[design]
cell = "lna"
spec = "specs/lna.toml"
limits = "signoff/lna.limits.toml"
kit = "ihp-sg13g2 (MOS models revision 200310, sha256 d1aa9fd7270a)"
reference = "supply"
g_core_plane = "X"
vdd_v = 1.2
rs_ohm = 50.0
budget_ua = 700.0
load_pf = 0.2
band_mhz = [100.0, 600.0]

# sizes from lna.sch, operating point at tt from ngspice
[device.M1]
model = "sg13_lv_nmos"
w_um = 300.0
l_um = 0.3
ng = 100
m = 1
finger_um = 3.0
id_ua = 415.2
vgs_v = 0.330
vds_v = 0.330
vsb_v = 0.0
gm_ms = 8.72
gmid = 21.0
gds_us = 526.2

[device.M2]
model = "sg13_lv_pmos"
w_um = 240.0
l_um = 0.18
ng = 80
m = 1
finger_um = 3.0
id_ua = 415.2
vgs_v = 0.449
vds_v = 0.870
vsb_v = 0.0
gm_ms = 6.96
gmid = 16.8
gds_us = 151.0

[device.M3]
model = "sg13_lv_nmos"
w_um = 60.0
l_um = 0.3
ng = 20
m = 1
finger_um = 3.0
id_ua = 118.2
vgs_v = 0.330
vds_v = 0.686
vsb_v = 0.0
gm_ms = 2.31
gmid = 19.6
gds_us = 91.5

[device.M4]
model = "sg13_lv_nmos"
w_um = 36.0
l_um = 0.13
ng = 12
m = 1
finger_um = 3.0
id_ua = 102.6
vgs_v = 0.514
vds_v = 0.514
vsb_v = 0.686
gm_ms = 1.89
gmid = 18.4
gds_us = 155.3

[device.M5]
model = "sg13_lv_pmos"
w_um = 18.0
l_um = 0.42
ng = 4
m = 1
finger_um = 4.5
id_ua = 15.5
vgs_v = 0.438
vds_v = 0.514
vsb_v = 0.0
gm_ms = 0.251
gmid = 16.1
gds_us = 2.64

[device.M3R]
model = "sg13_lv_nmos"
w_um = 6.0
l_um = 0.3
ng = 4
m = 1
finger_um = 1.5
id_ua = 10.4
vgs_v = 0.330
vds_v = 0.762
vsb_v = 0.0
gm_ms = 0.211
gmid = 20.2
gds_us = 7.52

[device.M5R]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 0.42
ng = 4
m = 1
finger_um = 3.0
id_ua = 10.4
vgs_v = 0.438
vds_v = 0.438
vsb_v = 0.0
gm_ms = 0.168
gmid = 16.1
gds_us = 2.05

[device.MB]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 0.18
ng = 4
m = 1
finger_um = 1.5
id_ua = 8.8
vgs_v = 0.449
vds_v = 0.449
vsb_v = 0.0
gm_ms = 0.150
gmid = 17.1
gds_us = 4.21

[resistor.RF]
w_um = 0.5
l_um = 1.0
b = 0
m = 1
segments = 1
r_ohm = 647.8

[resistor.RB1]
w_um = 0.5
l_um = 20.0
b = 0
m = 1
segments = 1
r_ohm = 10296.0

[resistor.RB2]
w_um = 0.5
l_um = 200.0
b = 0
m = 1
segments = 1
r_ohm = 101703.0

[resistor.RB3]
w_um = 0.5
l_um = 200.0
b = 0
m = 1
segments = 1
r_ohm = 101703.0

[resistor.RREF]
w_um = 0.5
l_um = 168.0
b = 0
m = 1
segments = 1
r_ohm = 85453.0

[capacitor.C1]
w_um = 30.0
l_um = 30.0
m = 4
c_pf = 5.4

[capacitor.C2]
w_um = 30.0
l_um = 30.0
m = 2
c_pf = 2.7

[capacitor.C3]
w_um = 30.0
l_um = 30.0
m = 2
c_pf = 2.7

[capacitor.CB]
w_um = 30.0
l_um = 30.0
m = 1
c_pf = 1.35

# MB's current predicted by lomnas.model.solve on these sizes at each corner
[reference]
kind = "supply"
corners = ["tt", "ss_hot", "ff_hot", "ss_cold", "sf", "fs"]
iref_ua = [8.779, 7.716, 10.588, 7.379, 9.071, 8.487]
unsolved = []

[bias]
iref_ua = 8.8
inverter_ua = 415.2
i3_ua = 118.2
i4_ua = 102.6
i5_ua = 15.5
replica_ua = 10.4
total_ua = 552.6

# lookup ranges around the operating point at tt, and M4's at ss_hot and ff_hot
[[lookup]]
device = "M1"
model = "sg13_lv_nmos"
corner = "tt"
l_um = 0.3
vgs_v = [0.32, 0.34]
vds_v = [0.32, 0.34]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "M2"
model = "sg13_lv_pmos"
corner = "tt"
l_um = 0.18
vgs_v = [0.44, 0.46]
vds_v = [0.86, 0.88]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "M3"
model = "sg13_lv_nmos"
corner = "tt"
l_um = 0.3
vgs_v = [0.32, 0.34]
vds_v = [0.68, 0.70]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "M4"
model = "sg13_lv_nmos"
corner = "tt"
l_um = 0.13
vgs_v = [0.50, 0.52]
vds_v = [0.50, 0.52]
vsb_v = [0.68, 0.70]

[[lookup]]
device = "M4"
model = "sg13_lv_nmos"
corner = "ss_hot"
l_um = 0.13
vgs_v = [0.52, 0.54]
vds_v = [0.52, 0.54]
vsb_v = [0.66, 0.68]

[[lookup]]
device = "M4"
model = "sg13_lv_nmos"
corner = "ff_hot"
l_um = 0.13
vgs_v = [0.45, 0.46]
vds_v = [0.45, 0.46]
vsb_v = [0.74, 0.75]

[[lookup]]
device = "M5"
model = "sg13_lv_pmos"
corner = "tt"
l_um = 0.42
vgs_v = [0.43, 0.45]
vds_v = [0.50, 0.52]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "M3R"
model = "sg13_lv_nmos"
corner = "tt"
l_um = 0.3
vgs_v = [0.32, 0.34]
vds_v = [0.75, 0.77]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "M5R"
model = "sg13_lv_pmos"
corner = "tt"
l_um = 0.42
vgs_v = [0.43, 0.45]
vds_v = [0.43, 0.45]
vsb_v = [0.0, 0.0]

[[lookup]]
device = "MB"
model = "sg13_lv_pmos"
corner = "tt"
l_um = 0.18
vgs_v = [0.44, 0.46]
vds_v = [0.44, 0.46]
vsb_v = [0.0, 0.0]

# There is no predictor for the hand-sized block, so the terms are the split that ngspice gives
# it at tt, rounded, and nf_db is 10 log10(1 + their sum).
[noise.tt]
frequencies_mhz = [100.0, 300.0, 600.0]
f1 = [1.09, 1.05, 1.03]
f2 = [0.98, 1.03, 1.21]
f_rf = [0.37, 0.37, 0.37]
f_rb2 = [0.0006, 0.0005, 0.0005]
f_rb3 = [0.004, 0.0013, 0.001]
nf_db = [5.37, 5.38, 5.58]
