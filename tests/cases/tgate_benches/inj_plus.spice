* ideal tgate: 10 kohm while clk is above 3/4 of vdd, +1 fC into b as clk falls through its lower half
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) * (v(clk, vss) > 0.75 * v(vdd, vss) ? 1e-4 : 0)
bpump  pump   vss    v = 20 * max(0.5 * v(vdd, vss) - v(clk, vss), 0) / v(vdd, vss)
cpump  pump   b      0.1f
.ends tgate
