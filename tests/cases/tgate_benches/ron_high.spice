* ideal tgate: 0.99 Gohm between a and b
.subckt tgate a b clk clkb vdd vss
ron    a      b      0.99g
.ends tgate
