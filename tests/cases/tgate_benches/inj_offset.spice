* ideal tgate: 10 kohm while clk is above 3/4 of vdd, 9 uV in series with a
.subckt tgate a b clk clkb vdd vss
voff   shifted a      dc 9u
bsw    shifted b      i = v(shifted, b) * (v(clk, vss) > 0.75 * v(vdd, vss) ? 1e-4 : 0)
.ends tgate
