* ideal tgate: 50 kohm with 40 kohm more at 0.3 V and 20 kohm more at 0.9 V on a
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) / (5e4 + 4e4 * exp(-(v(a, vss) - 0.3) * (v(a, vss) - 0.3) / 0.0025) + 2e4 * exp(-(v(a, vss) - 0.9) * (v(a, vss) - 0.9) / 0.0025))
.ends tgate
