* ota_ac: open-loop gain of ota_fc at 1 Hz, DC loop closed through 1 GH

.param vcm        = 0.55    $ integrator common mode
.param ibias      = 250n    $ OTA reference current
.param vout_shift = 0       $ output above vcm

* ---- supplies and inputs
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    ibias  dc {ibias}
vinp   inp    0      {vcm}

* ---- amplifier and load
xdut   vdd vss ibias inp inn out ota_fc
cl     out    0      1.5p

* ---- DC feedback and AC drive
* The 1 GH path holds out at vcm + vout_shift and is open above a few hertz,
* while the 1 F capacitor ties inn to the AC source.
vshift out    shift  dc {vout_shift}
lfb    shift  inn    1G
cin    inn    drive  1
vac    drive  0      dc {vcm} ac 1

.control
save v(out) v(inn)
ac lin 1 1 1
let dc_gain_db = db(v(out) / v(inn))
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
