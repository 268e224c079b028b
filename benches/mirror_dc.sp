* mirror_dc: output over input current of mirror, output at vdd/2

.param ibias = 250n    $ OTA reference current, into 6 reference units
.param ratio = 2       $ 12 tail units over 6 reference units
.csparam ibias = {ibias}
.csparam ratio = {ratio}
.csparam vdd   = {vdd}

* ---- supplies and reference current
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    ref    dc {ibias}

* ---- output held at vdd/2, sensed by a 0 V source
vhalf  half   0      {vdd/2}
vout   half   out1   dc 0

* ---- mirror, mid1 left open
xdut   ref out1 mid1 vss mirror

.control
save v(ref) i(vout)
op
let vref = v(ref)
let iout = i(vout)
let ratio_err_pct = (iout / ibias / ratio - 1) * 100

* ---- figure
* An open reference lets iref drive ref far outside the rails, and a broken
* output can source current, so the ratio is given only for a working cell.
if vref <= 0 | vref >= vdd
  echo "mirror_dc: ref at $&vref V, outside 0 to vdd, so no ratio"
else
  if iout <= 0
    echo "mirror_dc: out1 sinks $&iout A, not a positive current, so no ratio"
  else
    echo "ratio_err_pct = $&ratio_err_pct"
  end
end
.endc
.end
