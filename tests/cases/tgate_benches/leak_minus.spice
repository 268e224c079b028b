* ideal tgate: 10 pA out of b
.subckt tgate a b clk clkb vdd vss
ileak  vss    b      dc -10p
.ends tgate
