* ideal tgate without its tgate_vg
.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
ca     a      vss    5f
cb     b      vss    5f
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate
