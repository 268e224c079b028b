* ideal tgate: 50 kohm between a and b
.subckt tgate a b clk clkb vdd vss
ron    a      b      50k
.ends tgate
