# A typed stand-in for a locked limits file: three corners and four rows.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "transfer"
figure = "transfer.err_max"
max = 2
unit = "count"
about = "Transfer: worst |code - 4k| at k = 0, 1, 8, 15, 16"

[[spec]]
name = "noise"
figure = "noise.rms_counts"
max = 0.1
unit = "count"
at = {temp = 85}
about = "Noise at 85 C, from .noise"

[[spec]]
name = "mismatch"
figure = "mismatch.gain_err"
max = 1.0
unit = "count"
samples = 50
statistic = "sigma"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
stretch = true
about = "Stretch: integrator PSRR at 1 MHz"
