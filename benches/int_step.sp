* int_step: per-step gain error and supply current of the integrator

.param vcm    = 0.55    $ integrator common mode
.param ibias  = 250n    $ reference current, fed from vdd
.param ratio  = 1       $ design C1/C2, the reference of every step
.param cload  = 1p      $ load at vout
.param step1  = 0.2     $ vin - vcm of each cycle after reset
.param step2  = -0.2
.param step3  = -0.2
.param step4  = 0.2
.param period = 20u     $ 50 kHz
.param tphase = 9.5u    $ each phase, edge start to edge start
.param tgap   = 0.5u
.param tedge  = 5n      $ clock and input edges
.csparam vdd    = {vdd}
.csparam vcm    = {vcm}
.csparam ratio  = {ratio}
.csparam step1  = {step1}
.csparam step2  = {step2}
.csparam step3  = {step3}
.csparam step4  = {step4}
.csparam period = {period}
.csparam tphase = {tphase}

* ---- supplies and reference
vdd    vdd    0      {vdd}
vss    vss    0      0
vcm    vcm    0      {vcm}
iref   vdd    ibias  dc {ibias}

* ---- input, each step set in the gap before its phase 1, then one cycle at vcm
vin    vin    0      pwl(0 {vcm}
+                        {1 * period - tgap/2} {vcm}         {1 * period - tgap/2 + tedge} {vcm + step1}
+                        {2 * period - tgap/2} {vcm + step1} {2 * period - tgap/2 + tedge} {vcm + step2}
+                        {3 * period - tgap/2} {vcm + step2} {3 * period - tgap/2 + tedge} {vcm + step3}
+                        {4 * period - tgap/2} {vcm + step3} {4 * period - tgap/2 + tedge} {vcm + step4}
+                        {5 * period - tgap/2} {vcm + step4} {5 * period - tgap/2 + tedge} {vcm})

* ---- clocks, reset for the first cycle, then p1 and p2 with 0.5 us gaps
vrst   rst    0      pulse({vdd} 0 {period/2 + tphase} {tedge} {tedge} 1 2)
vrstb  rstb   0      pulse(0 {vdd} {period/2 + tphase} {tedge} {tedge} 1 2)
vp1    p1     0      pulse(0 {vdd} {period} {tedge} {tedge} {tphase - tedge} {period})
vp1b   p1b    0      pulse({vdd} 0 {period} {tedge} {tedge} {tphase - tedge} {period})
vp2    p2     0      pulse(0 {vdd} {1.5 * period} {tedge} {tedge} {tphase - tedge} {period})
vp2b   p2b    0      pulse({vdd} 0 {1.5 * period} {tedge} {tedge} {tphase - tedge} {period})

* ---- integrator and load
xdut   vdd vss ibias vcm vin vout p1 p1b p2 p2b rst rstb integrator
cl     vout   0      {cload}

.control
save v(vout) i(vdd)
tran 50n 120u 0 20n
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
set swept = $curplot

* ---- vout 50 ns before reset falls and before each falling edge of p2
* linearize puts vout on the 50 ns grid of the tran line, so every reading is
* one index of the new plot. The supply charge is integrated on the
* transient's own time points first, which keeps the clock edges.
let charge = integ(i(vdd))
linearize v(vout) charge
let vout = v(vout)
let cycle = floor(period / 50n + 0.5)
let first_index = floor((period * 0.5 + tphase - 50n) / 50n + 0.5)
let vout0 = vout[first_index]
let vout1 = vout[first_index + cycle]
let vout2 = vout[first_index + 2 * cycle]
let vout3 = vout[first_index + 3 * cycle]
let vout4 = vout[first_index + 4 * cycle]
let vout5 = vout[first_index + 5 * cycle]
let first_mv = (vout0 - vcm) * 1000
let lowest = {$swept}.lowest
let highest = {$swept}.highest

* ---- mean current from vdd over the last whole cycle
let cycle_end = 5 * cycle
let isupply = -(charge[cycle_end] - charge[cycle_end - cycle]) / period * 1e6

* ---- step errors, each against its own input and sign
let error1 = ((vout1 - vout0) / (step1 * ratio) - 1) * 100
let error2 = ((vout2 - vout1) / (step2 * ratio) - 1) * 100
let error3 = ((vout3 - vout2) / (step3 * ratio) - 1) * 100
let error4 = ((vout4 - vout3) / (step4 * ratio) - 1) * 100
let worst = error1
if abs(error2) > abs(worst)
  let worst = error2
end
if abs(error3) > abs(worst)
  let worst = error3
end
if abs(error4) > abs(worst)
  let worst = error4
end

* ---- step errors less the change of the zero-input cycle
* The change at zero input holds the part's own offset times C1/C2 and its
* pedestal, so what is left is the transfer of C1's charge alone.
let drift = vout5 - vout4
let net1 = ((vout1 - vout0 - drift) / (step1 * ratio) - 1) * 100
let net2 = ((vout2 - vout1 - drift) / (step2 * ratio) - 1) * 100
let net3 = ((vout3 - vout2 - drift) / (step3 * ratio) - 1) * 100
let net4 = ((vout4 - vout3 - drift) / (step4 * ratio) - 1) * 100
let net_worst = net1
if abs(net2) > abs(net_worst)
  let net_worst = net2
end
if abs(net3) > abs(net_worst)
  let net_worst = net3
end
if abs(net4) > abs(net_worst)
  let net_worst = net4
end
let zero_mv = drift * 1000

* ---- figures
* A broken switch or cell lets vout run to a rail or start far from vcm, and
* such a run gives no figure.
if lowest < 0 | highest > vdd
  echo "int_step: vout spans $&lowest to $&highest V, outside 0 to vdd, so no figures"
else
  if abs(first_mv) > 50
    echo "int_step: vout[0] is $&first_mv mV from vcm, more than 50 mV, so no figures"
  else
    echo "step1_error_pct = $&error1"
    echo "step2_error_pct = $&error2"
    echo "step3_error_pct = $&error3"
    echo "step4_error_pct = $&error4"
    echo "gain_error_pct = $&worst"
    echo "net_gain_error_pct = $&net_worst"
    echo "zero_cycle_mv = $&zero_mv"
    echo "isupply_ua = $&isupply"
    echo "first_mv = $&first_mv"
  end
end
.endc
.end
