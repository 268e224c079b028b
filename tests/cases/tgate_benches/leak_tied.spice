* broken tgate: b tied to a by a 0 V source
.subckt tgate a b clk clkb vdd vss
vtie   a      b      dc 0
.ends tgate
