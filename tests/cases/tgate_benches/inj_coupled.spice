* ideal tgate: 10 kohm while clk is above 3/4 of vdd, 9.5 fF from a to b
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) * (v(clk, vss) > 0.75 * v(vdd, vss) ? 1e-4 : 0)
cab    a      b      9.5f
.ends tgate
