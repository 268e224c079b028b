* ideal ota_fc: gain 1e5 with -1.00 mV in series with inp
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
voff   shifted inp   dc -1m
eref   ref    vss    inp    vss    1
eamp   out    ref    shifted inn   1e5
.ends ota_fc
