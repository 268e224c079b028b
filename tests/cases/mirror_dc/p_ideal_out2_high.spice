* ideal mirror_p: out1 at 1:3.96, out2 at 1:4.04, 1 Mohm from each output to vdd/2
.subckt mirror_p ref cg rep out1 out2 mid1 mid2 vdd
vdiode vdd    ref    dc 0.6
vrepl  rep    cg     dc 0.4
ffold1 vdd    mid1   vdiode 3.96
ffold2 vdd    mid2   vdiode 4.04
vcasc1 mid1   out1   dc 0.3
vcasc2 mid2   out2   dc 0.3
vtap   tap    0      {vdd/2}
rout1  out1   tap    1meg
rout2  out2   tap    1meg
.ends mirror_p
