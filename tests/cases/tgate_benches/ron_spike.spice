* ideal tgate: 50 kohm with a spike to 2 Gohm at 0.9 V on a
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) / (5e4 + 2e9 * exp(-(v(a, vss) - 0.9) * (v(a, vss) - 0.9) / 0.0001))
.ends tgate
