# ----------------------------------------------------------------------------
# limits.toml  corners and locked rows of the extracted-switch cases
# ----------------------------------------------------------------------------
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40

# a mismatch row of the pedestal figure, placed ahead of the plain rows
[[spec]]
name = "tgate_pedestal_sigma"
figure = "tgate_inj.pedestal_mv"
max = 1.0
unit = "mV"
cell = "tgate"
samples = 40
statistic = "sigma"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_ron_peak"
figure = "tgate_ron.ron_peak_kohm"
max = 100.0
unit = "kohm"
cell = "tgate"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_pedestal"
figure = "tgate_inj.pedestal_mv"
min = -0.5
max = 0.5
unit = "mV"
cell = "tgate"
at = {temp = [-40, 27, 85]}
