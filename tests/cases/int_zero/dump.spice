* ideal switches, charge into b of s4 once per cycle in phase 2
.param charge = 0.3f
.param swing  = 0

.subckt tgate a b clk clkb vdd vss
sw     a      b      clk    clkb   closed
ca     a      vss    5f
cb     b      vss    5f
.model closed sw vt=0 vh=0 ron=10k roff=1e15
.ends tgate

* ---- charge, swing out and swing back in every phase 2 from the first cycle on
* Each pulse has an area of exactly 1 us, and the current is scaled by the
* cell's own clock, so only s4 (closed at these instants) dumps. charge stays
* in vg, while swing goes in and comes back out before the reading.
.subckt tgate_vg a b clk clkb vdd vss
sw     a      b      clk    vss    closed
ca     a      vss    5f
cb     b      vss    5f
vonce  once   vss    pulse(0 1 31u 5n 5n 995n 20u)
vout   out    vss    pulse(0 1 33u 5n 5n 995n 20u)
vback  back   vss    pulse(0 1 36u 5n 5n 995n 20u)
bdump  vss    b      i = ({charge} * v(once, vss) + {swing} * (v(out, vss) - v(back, vss))) / 1u * v(clk, vss) / v(vdd, vss)
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15
.ends tgate_vg
