* int_loop: phase-2 loop gain of ota_fc around sc_core

.param vcm   = 0.55    $ integrator common mode, also the input
.param ibias = 250n    $ OTA reference current
.param cload = 1p      $ load at vout
.param lbias = 1G      $ DC path from vo to vg

* ---- supplies, common mode and input
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    ibias  dc {ibias}
vcm    vcm    0      {vcm}
vin    vin    0      {vcm}

* ---- switches held in phase 2
vp1    p1     0      0
vp1b   p1b    0      {vdd}
vp2    p2     0      {vdd}
vp2b   p2b    0      0
vrst   rst    0      0
vrstb  rstb   0      {vdd}

* ---- amplifier, core and load
* The load sits on the OTA side of the probe, where the integrator's vout pin
* is. The double injection reads the same loop gain with it on the core side.
xota   vdd vss ibias vcm vg out ota_fc
xcore  vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb sc_core
cl     out    0      {cload}

* ---- Tian probe, voltage run first
vprobe out    vo     dc 0 ac 1
iprobe 0      out    dc 0 ac 0

* ---- DC path to vg
* In phase 2 only capacitors and open switches reach vg, so lbias gives the
* operating point. It sits on the core side of the probe and resonates with C2
* near a few hertz, which is why the crossover is the highest frequency at
* which |T| falls through 1.
lbias  vo     vg     {lbias}

.control
save v(out) v(vo) v(vcm) i(vprobe)

* ---- operating point
op
let vout_offset_mv = (v(out) - v(vcm)) * 1000
set operating = $curplot

* ---- voltage and current injection
ac dec 50 1 1g
let tv = -v(out) / v(vo)
set voltage = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g

* ---- loop gain
* i(vprobe) flows from out into the network, and the rest of the injected
* 1 A into the amplifier side.
let ti = (1 - i(vprobe)) / i(vprobe)
let tloop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
let tdb = db(tloop)
let f = real(frequency)
let vout_offset_mv = {$operating}.vout_offset_mv

* ---- highest fall through 0 dB
let last = length(tdb) - 1
let k = last
let cross = -1
if tdb[0] >= 0 & tdb[last] < 0
  while k > 0
    if tdb[k - 1] >= 0
      let cross = k
      break
    end
    let k = k - 1
  end
end

* ---- crossover, phase margin and figures
if abs(vout_offset_mv) > 10
  echo "output $&vout_offset_mv mV off vcm, more than 10 mV, so no phase margin"
else
  if cross < 0
    echo "|T| does not fall through 1 between 1 Hz and 1 GHz, so no phase margin"
  else
    let below = cross - 1
    let share = tdb[below] / (tdb[below] - tdb[cross])
    let crossover_hz = f[below] * (f[cross] / f[below]) ^ share
    let phase_low = ph(tloop[below])
    let step = ph(tloop[cross]) - phase_low
    if step > pi
      let step = step - 2 * pi
    end
    if step < -pi
      let step = step + 2 * pi
    end
    let phase_margin_deg = 180 + (phase_low + share * step) * 180 / pi
    if phase_margin_deg > 180
      let phase_margin_deg = phase_margin_deg - 360
    end
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "crossover_hz = $&crossover_hz"
    echo "vout_offset_mv = $&vout_offset_mv"
  end
end
.endc
.end
