* broken tgate: 50 kohm that drives current from b back into a
.subckt tgate a b clk clkb vdd vss
bsw    b      a      i = v(a, b) / 5e4
.ends tgate
