* ideal integrator cells: 10 kohm switches, 1 pF capacitors, an OTA of gain 1000
.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate

.subckt tgate_vg a b clk clkb vdd vss
sw     a      b      clk    vss    closed
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15
.ends tgate_vg

.subckt cap_cc c1_top c1_bottom c2_top c2_bottom vss
c1     c1_top c1_bottom 1p
c2     c2_top c2_bottom 1p
.ends cap_cc

* out - inp = gain (inp - inn), with the reference current into 1 Mohm
.subckt ota_fc vdd vss ibias inp inn out
.param gain = 1000
eota   out    inp    inp    inn    {gain}
rbias  ibias  vss    1meg
.ends ota_fc
