* tgate_reset_inj: pedestal of tgate_reset on a 1 pF hold after the switch opens
* generated from benches/tgate_inj.sp by make, do not edit

.param vcm      = 0.55     $ integrator common mode
.param vin      = {vcm}    $ input held at vcm, where the vg-side gates work
.param chold    = 1p       $ hold capacitor on b
.param tclosing = 100n     $ closing edge starts
.param tedge    = 5n       $ clock edges
.param tclosed  = 15u      $ 15 time constants at 1 Mohm
.param topen    = {tclosing + tedge + tclosed}
.param tread    = {topen + 50n}
.param tstep    = {topen + 100n}
.param tstop    = {topen + 300n}
.param vstep    = 0.1      $ input step after the read
.csparam vin   = {vin}
.csparam vstep = {vstep}
.csparam topen = {topen}
.csparam tread = {tread}
.csparam tstop = {tstop}

* ---- supplies and clocks, switch open, closed for tclosed, then open
vdd    vdd    0      {vdd}
vss    vss    0      0
vclk   clk    0      pulse(0 {vdd} {tclosing} {tedge} {tedge} {tclosed} 1)
vclkb  clkb   0      pulse({vdd} 0 {tclosing} {tedge} {tedge} {tclosed} 1)

* ---- input, stepped down once the pedestal is read
vin    a      0      pwl(0 {vin} {tstep} {vin} {tstep + tedge} {vin - vstep})

* ---- switch and hold, hold empty at the start
xdut   a b clk clkb vdd vss tgate_reset
chold  b      0      {chold}
.ic v(b) = 0

* reltol is tightened to 1e-4, because the default of 1e-3 moved the pedestal
* of a transistor switch by about 7 uV at ff, 85 C.
.options reltol=1e-4

.control
save v(b)
tran 1n $&tstop 0 20n
let vb = v(b)
let last = length(time) - 1

* ---- hold at the opening edge, after it and at the end
* The pedestal is read 50 ns after the opening edge starts, 45 ns after it
* ends. A hot switch leaking 20 pA moves 1 pF by 1 uV in that time.
let k = 0
while k < last & time[k + 1] <= topen
  let k = k + 1
end
let vbefore = vb[k]
while k < last & time[k] < tread
  let k = k + 1
end
let vafter = vb[k]
let vend = vb[last]

let settle_uv = (vbefore - vin) * 1e6
let follow_mv = (vend - vafter) * 1000
let pedestal_mv = (vafter - vin) * 1000

* ---- figure
* A switch that never opens holds b at the input and reads no pedestal, so b
* must also stay put when the input steps down after the read.
if abs(settle_uv) > 10
  echo "tgate_inj: b is $&settle_uv uV off the input at the opening edge, more than 10 uV, so no pedestal"
else
  if abs(follow_mv) > vstep * 1000 * 0.01
    echo "tgate_inj: b follows the input step by $&follow_mv mV, more than 1 % of it, so the switch did not open and there is no pedestal"
  else
    echo "pedestal_mv = $&pedestal_mv"
  end
end
.endc
.end
