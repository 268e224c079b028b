* ideal ota_fc: 5 nS into 100 Mohm, a loop gain of 0.5 that never reaches 1
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
ediff  diff   vss    inp    inn    1
rpole  diff   pole   1k
cpole  pole   vss    83p
eref   ref    vss    inp    vss    1
gout   vss    out    pole   vss    5n
rout   out    ref    100meg
.ends ota_fc
