* ideal switches as in ideal.spice, each with leak from vdd into b
.param leak = 10p

* The 5 fF keep a leak's charge on C1's plates in the gaps. On the 1e15 ohm
* alone the plates would jump by kilovolts and shed part of it.

.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
ca     a      vss    5f
cb     b      vss    5f
ileak  vdd    b      dc {leak}
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate

.subckt tgate_vg a b clk clkb vdd vss
sw     a      b      clk    vss    closed
ca     a      vss    5f
cb     b      vss    5f
ileak  vdd    b      dc {leak}
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15
.ends tgate_vg
