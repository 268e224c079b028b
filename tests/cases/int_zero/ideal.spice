* ideal switches: 10 kohm closed, 1e15 ohm open, 5 fF from each side to vss
.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
ca     a      vss    5f
cb     b      vss    5f
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate

.subckt tgate_vg a b clk clkb vdd vss
sw     a      b      clk    vss    closed
ca     a      vss    5f
cb     b      vss    5f
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15
.ends tgate_vg
