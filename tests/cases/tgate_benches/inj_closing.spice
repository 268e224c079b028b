* ideal tgate: 10 kohm while clk is above 3/4 of vdd, +1 fC into b at the closing edge only
.subckt tgate a b clk clkb vdd vss
bsw    a      b      i = v(a, b) * (v(clk, vss) > 0.75 * v(vdd, vss) ? 1e-4 : 0)
bpeak  vss    peak   i = 1e-3 * max(v(clk, vss) - v(peak, vss), 0)
cpeak  peak   vss    1p
rpeak  peak   vss    1e12
bpump  pump   vss    v = 20 * min(v(peak, vss), 0.5 * v(vdd, vss)) / v(vdd, vss)
cpump  pump   b      0.1f
.ends tgate
