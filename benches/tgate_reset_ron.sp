* tgate_reset_ron: on-resistance of tgate_reset, closed, input swept from 0 to vdd
* generated from benches/tgate_ron.sp by make, do not edit

.param vcm   = 0.55    $ integrator common mode
.param vdrop = 1m      $ held across the switch
.param steps = 300     $ sweep steps, 4.4 mV at 1.32 V
.csparam vcm   = {vcm}
.csparam vdrop = {vdrop}
.csparam steps = {steps}
.csparam vdd   = {vdd}

* Near the 1 Gohm limit the switch carries 1 pA, the default abstol, so
* abstol is lowered to keep that current to several digits.
.options abstol=1e-15

* ---- supplies, switch closed
vdd    vdd    0      {vdd}
vss    vss    0      0
vclk   clk    0      {vdd}
vclkb  clkb   0      0

* ---- input, b held vdrop below it and sensed by a 0 V source
vin    a      0      dc 0
vdrop  a      held   dc {vdrop}
vsense b      held   dc 0

* ---- switch
xdut   a b clk clkb vdd vss tgate_reset

.control
save v(a) i(vsense)

* ---- input at vcm
alter vin dc = $&vcm
op
let ivcm = i(vsense)
set operating = $curplot

* ---- sweep from 0 to vdd
let step = vdd / steps
dc vin 0 $&vdd $&step
let vin = v(a)
let isw = i(vsense)
let ivcm = {$operating}.ivcm

* ---- least current and its input
let last = length(isw) - 1
let least = 0
let k = 1
while k <= last
  if isw[k] < isw[least]
    let least = k
  end
  let k = k + 1
end
let ileast = isw[least]
let vleast = vin[least]

* ---- figures
* Currents are checked before any division, because an open cell carries
* exactly zero and a division by zero stops the control block. An NMOS gate
* opens near vdd, so Ron at vcm is given on its own when the peak is not.
if ivcm <= 0
  echo "tgate_ron: switch carries $&ivcm A at vcm, not a positive current, so no Ron at vcm"
else
  let ron_vcm_kohm = vdrop / ivcm / 1000
  if ron_vcm_kohm > 1e6
    echo "tgate_ron: Ron reaches $&ron_vcm_kohm kohm at vcm, above 1 Gohm, so no Ron at vcm"
  else
    echo "ron_vcm_kohm = $&ron_vcm_kohm"
  end
end
if ileast <= 0
  echo "tgate_ron: switch carries $&ileast A at $&vleast V, not a positive current, so no peak Ron"
else
  let ron_peak_kohm = vdrop / ileast / 1000
  if ron_peak_kohm > 1e6
    echo "tgate_ron: Ron reaches $&ron_peak_kohm kohm at $&vleast V, above 1 Gohm, so no peak Ron"
  else
    let vin_peak_v = vleast
    echo "ron_peak_kohm = $&ron_peak_kohm"
    echo "vin_peak_v = $&vin_peak_v"
  end
end
.endc
.end
