* broken tgate: b pinned 9 uV above the bench's vcm of 0.55 V
.subckt tgate a b clk clkb vdd vss
vpin   b      vss    dc 0.550009
.ends tgate
