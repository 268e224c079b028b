* pair_dc: input offset of pair, drain currents forced equal

.param vcm      = 0.55    $ integrator common mode
.param itail    = 500n    $ tail current, twice the OTA reference
.param fold_vsd = 0.17    $ folding sources' Vsd above the drains
.param gain     = 1e10    $ balance loop transresistance
.csparam itail  = {itail}

* ---- inputs and tail
vss    vss    0        0
vcm    vcm    0        {vcm}
vinp   inp    vcm      dc 0
itail  tail   vss      dc {itail}

* ---- drains at the folding node, sensed by 0 V sources
vfold  fold   0        {vdd - fold_vsd}
vda    fold   drain_a  dc 0
vdb    fold   drain_b  dc 0

* ---- pair
xdut   inp inn drain_a drain_b tail vss pair

* ---- balance loop
* More current in side a raises inn, so the feedback is negative. The pair's
* gm is near 7 uS, and 1e10 ohm gives a loop gain near 7e4, which leaves under
* 1 uV of residual on offsets up to 50 mV. The loop drives err, a node near
* 0 V, because Newton accepts a node that moves by less than 0.1% of its
* value, which is 0.55 mV at inn itself.
vramp  ramp   0        dc 1
berr   err    0        v = pwr(gain, v(ramp)) * (i(vda) - i(vdb))
einn   inn    vcm      err      0    1

.control
save v(inp) v(inn) i(vda) i(vdb)

* ---- gain ramp at vcm and 1 mV above
* The loop also balances with inn near -3 V, where gate leakage on side b
* makes up the difference of the drain currents, and Newton from a cold start
* can land there. The gain is therefore raised from 1 ohm by a decade a step,
* each point starting from the last, and the last two points are read.
dc vinp 0 1m 1m vramp 0 1 0.1
let last = length(v(inn)) - 1
let vos_mv = (v(inn)[last - 1] - v(inp)[last - 1]) * 1000
let carried = (i(vda)[last - 1] + i(vdb)[last - 1]) / itail
let follow = (v(inn)[last] - v(inn)[last - 1]) / 1m

* ---- figure
* A cell with its drains or inn left open also balances, at 0 mV, so the
* figure is given only if the drains carry the tail and inn tracks inp.
if abs(carried - 1) > 0.01
  echo "pair_dc: drains carry $&carried of itail, more than 1% off, so no offset"
else
  if follow < 0.5 | follow > 2
    echo "pair_dc: inn moves $&follow times a step of inp, outside 0.5 to 2, so no offset"
  else
    echo "vos_mv = $&vos_mv"
  end
end
.endc
.end
