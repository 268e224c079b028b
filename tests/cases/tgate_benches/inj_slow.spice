* ideal tgate: 1 Mohm while clk is above 3/4 of vdd, no injection
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) * (v(clk, vss) > 0.75 * v(vdd, vss) ? 1e-6 : 0)
.ends tgate
