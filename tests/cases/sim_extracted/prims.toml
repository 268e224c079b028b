# ----------------------------------------------------------------------------
# prims.toml  switch cells, benches and rows of the extracted cases
# ----------------------------------------------------------------------------
include = "tests/cases/sim_extracted/limits.toml"
name = "sim_extracted"

[[cell]]
name = "tgate"
ports = "a b clk clkb vdd vss"

[[bench]]
name = "tgate_ron"
deck = "benches/tgate_ron.sp"
cell = "tgate"

[[bench]]
name = "tgate_inj"
deck = "benches/tgate_inj.sp"
cell = "tgate"

[[bench]]
name = "tgate_leak"
deck = "benches/tgate_leak.sp"
cell = "tgate"

[[cell]]
name = "tgate_vg"
ports = "a b clk clkb vdd vss"

[[bench]]
name = "tgate_vg_ron"
deck = "benches/tgate_vg_ron.sp"
cell = "tgate_vg"

[[bench]]
name = "tgate_vg_inj"
deck = "benches/tgate_vg_inj.sp"
cell = "tgate_vg"

[[bench]]
name = "tgate_vg_leak"
deck = "benches/tgate_vg_leak.sp"
cell = "tgate_vg"

[[spec]]
name = "tgate_pedestal_share"
figure = "tgate_inj.pedestal_mv"
min = -0.05
max = 0.05
unit = "mV"
cell = "tgate"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_droop"
figure = "tgate_leak.droop_mv"
min = -0.028
max = 0.028
unit = "mV"
cell = "tgate"
stretch = true
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_vg_ron_vcm"
figure = "tgate_vg_ron.ron_vcm_kohm"
max = 600.0
unit = "kohm"
cell = "tgate_vg"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_vg_pedestal_share"
figure = "tgate_vg_inj.pedestal_mv"
min = -0.05
max = 0.05
unit = "mV"
cell = "tgate_vg"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "tgate_vg_droop"
figure = "tgate_vg_leak.droop_mv"
min = -0.028
max = 0.028
unit = "mV"
cell = "tgate_vg"
at = {temp = [-40, 27, 85]}
