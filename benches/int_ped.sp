* int_ped: per-cycle pedestal of the integrator with vin at vcm

.param vcm    = 0.55    $ integrator common mode, also the input
.param ibias  = 250n    $ reference current, fed from vdd
.param cload  = 1p      $ load at vout
.param period = 20u     $ 50 kHz
.param tphase = 9.5u    $ each phase, edge start to edge start
.param tedge  = 5n      $ clock edges
.csparam vdd    = {vdd}
.csparam vcm    = {vcm}
.csparam period = {period}
.csparam tphase = {tphase}

* ---- supplies, reference and input
vdd    vdd    0      {vdd}
vss    vss    0      0
vcm    vcm    0      {vcm}
iref   vdd    ibias  dc {ibias}
vin    vin    0      {vcm}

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
tran 50n 180u 0 20n
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
set swept = $curplot

* ---- vout 50 ns before reset falls and before each falling edge of p2
* linearize puts vout on the 50 ns grid of the tran line, so every reading is
* one index of the new plot.
linearize v(vout)
let vout = v(vout)
let cycle = floor(period / 50n + 0.5)
let first_index = floor((period * 0.5 + tphase - 50n) / 50n + 0.5)
let vout0 = vout[first_index]
let vout1 = vout[first_index + cycle]
let vout8 = vout[first_index + 8 * cycle]
let first_mv = (vout0 - vcm) * 1000
let pedestal = (vout8 - vout1) / 7 * 1000
let lowest = {$swept}.lowest
let highest = {$swept}.highest

* ---- figures
* The pedestal starts at vout[1], which leaves the reset gate's release out. A
* broken switch or cell lets vout run to a rail or start far from vcm, and
* such a run gives no figure.
if lowest < 0 | highest > vdd
  echo "int_ped: vout spans $&lowest to $&highest V, outside 0 to vdd, so no pedestal"
else
  if abs(first_mv) > 50
    echo "int_ped: vout[0] is $&first_mv mV from vcm, more than 50 mV, so no pedestal"
  else
    echo "pedestal_mv = $&pedestal"
    echo "first_mv = $&first_mv"
  end
end
.endc
.end
