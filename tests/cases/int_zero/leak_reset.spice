* ideal switches, leak from vdd into b of the reset gate alone
.param leak = 10p

.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
ca     a      vss    5f
cb     b      vss    5f
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate

* ---- reset gate
* Every tgate_vg samples its own clock at 1 us, when only rst is high, and
* leaks only if the sample is high.
.subckt tgate_vg a b clk clkb vdd vss
sw     a      b      clk    vss    closed
ca     a      vss    5f
cb     b      vss    5f
vkey   key    vss    pulse(0 1 1u 5n 5n 990n 1)
bkey   vss    flag   i = 1m * v(key, vss) * (v(clk, vss) - v(flag, vss))
cflag  flag   vss    1p
rflag  flag   vss    1e15
gleak  vdd    b      flag   vss    {leak / vdd}
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15
.ends tgate_vg
