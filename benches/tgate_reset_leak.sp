* tgate_reset_leak: droop of a 1 pF hold at vcm through the open tgate_reset in 10 us
* generated from benches/tgate_leak.sp by make, do not edit

.param vcm   = 0.55    $ integrator common mode
.param vside = 0.2     $ a below or above the hold
.param chold = 1p      $ hold capacitor on b
.param twait = 10u     $ droop time
.csparam vcm   = {vcm}
.csparam twait = {twait}

* ---- supplies, switches open
vdd    vdd    0      {vdd}
vss    vss    0      0
vclk   clk    0      0
vclkb  clkb   0      {vdd}

* ---- a held vside below vcm in one switch and above it in the other
vlow   low    0      {vcm - vside}
vhigh  high   0      {vcm + vside}

* ---- switches and holds
xlow   low hold_low clk clkb vdd vss tgate_reset
xhigh  high hold_high clk clkb vdd vss tgate_reset
clow   hold_low  0   {chold}
chigh  hold_high 0   {chold}

* ---- both holds at vcm for the operating point, free in the transient
.ic v(hold_low) = {vcm} v(hold_high) = {vcm}

.control
save v(hold_low) v(hold_high)
tran 10n $&twait 0 50n
let last = length(time) - 1
let start_low_uv = (v(hold_low)[0] - vcm) * 1e6
let start_high_uv = (v(hold_high)[0] - vcm) * 1e6
let droop_low_mv = (v(hold_low)[last] - v(hold_low)[0]) * 1000
let droop_high_mv = (v(hold_high)[last] - v(hold_high)[0]) * 1000

* ---- figures
* A cell that ties b to a through a source holds b there against the initial
* condition and would read no droop at all, so both holds must start at vcm.
if abs(start_low_uv) > 10 | abs(start_high_uv) > 10
  echo "tgate_leak: holds start $&start_low_uv uV and $&start_high_uv uV off vcm, more than 10 uV, so no droop"
else
  let droop_mv = droop_low_mv
  if abs(droop_high_mv) > abs(droop_low_mv)
    let droop_mv = droop_high_mv
  end
  echo "droop_low_mv = $&droop_low_mv"
  echo "droop_high_mv = $&droop_high_mv"
  echo "droop_mv = $&droop_mv"
end
.endc
.end
