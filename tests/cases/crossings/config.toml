# two crossing corners for tests/crossings_report.test
include = "signoff/dewcim.toml"

[[corner]]
name = "cold_hv"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
params = {vdig = 1.32}

[[bench]]
name = "column"
deck = "benches/column.sp"

[[corner]]
name = "hot_lv"
process = "ff"
vdd = 1.08
temp = 85
params = {vdig = 1.08}
