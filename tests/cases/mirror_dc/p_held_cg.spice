* ideal mirror_p: 1:4 each, cg held 0.5 V below vdd
.subckt mirror_p ref cg rep out1 out2 mid1 mid2 vdd
vdiode vdd    ref    dc 0.6
vcg    vdd    cg     dc 0.5
rrep   rep    cg     10meg
ffold1 vdd    mid1   vdiode 4
ffold2 vdd    mid2   vdiode 4
vcasc1 mid1   out1   dc 0.3
vcasc2 mid2   out2   dc 0.3
.ends mirror_p
