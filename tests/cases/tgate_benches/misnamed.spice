* ideal tgate drawn under the name tgate_x
.subckt tgate_x a b clk clkb vdd vss
ron    a      b      50k
.ends tgate_x
