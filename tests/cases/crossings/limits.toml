# A stand-in for the locked limits: two corners and rows on the divider's figures.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = 0
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 70
res = "bcs"
cap = "bcs"

[[spec]]
name = "division"
figure = "divider.ratio"
min = 0.42
unit = ""
about = "the divider's ratio"

[[spec]]
name = "supply"
figure = "probe.vdd_v"
max = 1.25
unit = "V"
stretch = true

[[spec]]
name = "division_mismatch"
figure = "divider.ratio"
min = 0.4
samples = 30
statistic = "3sigma"

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 100

[[spec]]
name = "gain_of_nothing"
figure = "absent.gain_db"
min = 1
