* broken tgate: 1 kohm between a and b
.subckt tgate a b clk clkb vdd vss
rshort a      b      1k
.ends tgate
