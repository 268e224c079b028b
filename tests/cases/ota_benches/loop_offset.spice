* ideal ota_fc of loop_pm75 with 20 mV in series with inp
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
voff   shifted inp   dc 20m
ediff  diff   vss    shifted inn   1
rpole  diff   pole   1k
cpole  pole   vss    83p
eref   ref    vss    inp    vss    1
gout   vss    out    pole   vss    10u
rout   out    ref    100meg
.ends ota_fc
