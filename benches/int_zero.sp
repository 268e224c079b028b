* int_zero: per-cycle change of the integrator at zero input, design bench with ideal OTA, C1, C2 and load (not signed off)

.param vcm    = 0.55    $ integrator common mode, also the input
.param c1     = 1p      $ sampling capacitor
.param c2     = 1p      $ integrating capacitor
.param cload  = 1p      $ load at OTA output
.param gain   = 2000    $ ideal OTA
.param period = 20u     $ 50 kHz
.param tphase = 9.5u    $ each phase, edge start to edge start
.param tedge  = 5n      $ clock edges
.csparam vdd    = {vdd}
.csparam vcm    = {vcm}
.csparam period = {period}
.csparam tphase = {tphase}

* ---- supplies and input
vdd    vdd    0      {vdd}
vss    vss    0      0
vcm    vcm    0      {vcm}
vin    vin    0      {vcm}

* ---- clocks, reset for the first cycle, then p1 and p2 with 0.5 us gaps
vrst   rst    0      pulse({vdd} 0 {period/2 + tphase} {tedge} {tedge} 1 2)
vrstb  rstb   0      pulse(0 {vdd} {period/2 + tphase} {tedge} {tedge} 1 2)
vp1    p1     0      pulse(0 {vdd} {period} {tedge} {tedge} {tphase - tedge} {period})
vp1b   p1b    0      pulse({vdd} 0 {period} {tedge} {tedge} {tphase - tedge} {period})
vp2    p2     0      pulse(0 {vdd} {1.5 * period} {tedge} {tedge} {tphase - tedge} {period})
vp2b   p2b    0      pulse({vdd} 0 {1.5 * period} {tedge} {tedge} {tphase - tedge} {period})

* ---- switches
xs1    vin c1b p1  p1b  vdd vss tgate
xs2    vcm c1b p2  p2b  vdd vss tgate
xs3    vcm c1t p1  p1b  vdd vss tgate_vg
xs4    c1t vg  p2  p2b  vdd vss tgate_vg
xrst   vo  vg  rst rstb vdd vss tgate_vg

* ---- capacitors, C1 top plate towards vg
c1     c1t    c1b    {c1}
c2     vg     vo     {c2}
cl     vo     0      {cload}

* ---- ideal OTA, vo - vcm = gain (vcm - vg)
eota   vo     vcm    vcm    vg     {gain}

.control
save v(vo)
tran 50n 180u 0 20n
let lowest = vecmin(v(vo))
let highest = vecmax(v(vo))
set swept = $curplot

* ---- vo 50 ns before each falling edge of p2
* linearize puts vo on the 50 ns grid of the tran line, so every reading is
* one index of the new plot.
linearize v(vo)
let vout = v(vo)
let first_index = floor((period * 1.5 + tphase - 50n) / 50n + 0.5)
let last_index = first_index + 7 * floor(period / 50n + 0.5)
let vout1 = vout[first_index]
let vout8 = vout[last_index]
let first_mv = (vout1 - vcm) * 1000
let delta_mv = (vout8 - vout1) / 7 * 1000
let lowest = {$swept}.lowest
let highest = {$swept}.highest

* ---- figures
* delta starts at vout[1], which leaves the reset gate's release out. A broken
* switch or cell lets vo run to a rail or start far from vcm, and such a run
* gives no figure.
if lowest < 0 | highest > vdd
  echo "int_zero: vo spans $&lowest to $&highest V, outside 0 to vdd, so no delta"
else
  if abs(first_mv) > 50
    echo "int_zero: vout[1] is $&first_mv mV from vcm, more than 50 mV, so no delta"
  else
    echo "delta_mv = $&delta_mv"
    echo "first_mv = $&first_mv"
  end
end
.endc
.end
