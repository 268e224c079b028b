* ideal ota_fc: gain 1000 (60.00 dB) behind 10 Mohm, pole at 10.6 kHz with 1.5 pF
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
eref   ref    vss    inp    vss    1
eamp   drive  ref    inp    inn    1000
rout   drive  out    10meg
.ends ota_fc
