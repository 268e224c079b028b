* sweep_inn: drain currents of pair against inn at pair_dc's bias

.param vcm      = 0.55    $ integrator common mode
.param itail    = 500n    $ tail current, twice the OTA reference
.param fold_vsd = 0.17    $ folding sources' Vsd above the drains

* ---- inputs and tail
vss    vss    0        0
vinp   inp    0        {vcm}
vinn   inn    0        {vcm}
itail  tail   vss      dc {itail}

* ---- drains at the folding node, sensed by 0 V sources
vfold  fold   0        {vdd - fold_vsd}
vda    fold   drain_a  dc 0
vdb    fold   drain_b  dc 0

* ---- pair
xdut   inp inn drain_a drain_b tail vss pair

.control
save v(inn) i(vda) i(vdb)
dc vinn 0.5 0.6 0.1m
set wr_singlescale
set wr_vecnames
wrdata sweep_inn.txt i(vda) i(vdb)
let points = length(v(inn))
echo "points = $&points"
.endc
.end
