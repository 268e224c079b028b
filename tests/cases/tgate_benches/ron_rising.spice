* ideal tgate: 40 kohm plus 20 kohm per volt on a
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) / (4e4 + 2e4 * v(a, vss))
.ends tgate
