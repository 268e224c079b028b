* ideal tgate: -30 pA into b with a below b, 10 pA with a above b
.subckt tgate a b clk clkb vdd vss
bbelow vss    b      i = v(a, b) < 0 ? -30p : 0
babove vss    b      i = v(a, b) > 0 ? 10p : 0
.ends tgate
