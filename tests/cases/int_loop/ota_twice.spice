* ideal ota_fc: 10 uS into 100 Mohm behind two lead networks, zeros at 20 kHz and poles at 200 kHz
.subckt ota_fc vdd vss ibias inp inn out
rbias  ibias  vss    1meg
ediff  diff   vss    inp    inn    1
rlead1 diff   lead1  9k
clead1 diff   lead1  884p
rshunt1 lead1 vss    1k
ebuf   buf    vss    lead1  vss    1
rlead2 buf    lead2  9k
clead2 buf    lead2  884p
rshunt2 lead2 vss    1k
eref   ref    vss    inp    vss    1
gout   vss    out    lead2  vss    10u
rout   out    ref    100meg
.ends ota_fc
