* ideal ota_fc: 10 uS into 100 Mohm, input pole of 1 kohm and 470 pF (339 kHz)
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
ediff  diff   vss    inp    inn    1
rpole  diff   pole   1k
cpole  pole   vss    470p
eref   ref    vss    inp    vss    1
gout   vss    out    pole   vss    10u
rout   out    ref    100meg
.ends ota_fc
