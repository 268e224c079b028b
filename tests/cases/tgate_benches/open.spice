* broken tgate: nothing between a and b
.subckt tgate a b clk clkb vdd vss
rclk   clk    vss    1meg
rclkb  clkb   vss    1meg
.ends tgate
