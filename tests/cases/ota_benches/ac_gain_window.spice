* ideal ota_fc: gain 2000 with out within 0.1 V of inp + 0.2 V, 500 within 0.1 V of inp - 0.2 V, else 1000
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
* The gain steps over 10 mV and is flat where the bench sits, so its slope
* adds nothing to the small-signal gain.
bamp   drive  vss    v = v(inp) + (v(inp) - v(inn)) * (1000
+        + 500 * (tanh((v(out) - v(inp) - 0.1) / 0.01) - tanh((v(out) - v(inp) - 0.3) / 0.01))
+        - 250 * (tanh((v(out) - v(inp) + 0.3) / 0.01) - tanh((v(out) - v(inp) + 0.1) / 0.01)))
rout   drive  out    10meg
.ends ota_fc
