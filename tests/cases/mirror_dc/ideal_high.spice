* ideal mirror: 1:2.02, 1 Mohm output resistance to vdd/2
.subckt mirror ref out1 mid1 vss
vdiode ref    vss    dc 0.8
fout   out1   vss    vdiode 2.02
rmid   mid1   vss    1meg
vtap   tap    vss    {vdd/2}
rout   out1   tap    1meg
.ends mirror
