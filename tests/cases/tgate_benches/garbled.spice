* garbled tgate: a resistor without its value
.subckt tgate a b clk clkb vdd vss
ron    a      b
.ends tgate
