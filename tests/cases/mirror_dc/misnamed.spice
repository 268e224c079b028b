* ideal mirror drawn under the name mirror_x
.subckt mirror_x ref out1 mid1 vss
vdiode ref    vss    dc 0.8
fout   out1   vss    vdiode 2
rmid   mid1   vss    1meg
.ends mirror_x
