* ota_mc: input offset of ota_fc as a unity-gain follower

.param vcm   = 0.55    $ integrator common mode
.param ibias = 250n    $ OTA reference current

* ---- supplies and input
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    ibias  dc {ibias}
vinp   inp    0      {vcm}

* ---- follower
xdut   vdd vss ibias inp out out ota_fc

.control
save v(out) v(inp)
op
let offset_mv = (v(out) - v(inp)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
