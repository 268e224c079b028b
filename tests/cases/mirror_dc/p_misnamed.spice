* ideal mirror_p drawn under the name mirror_p_x
.subckt mirror_p_x ref cg rep out1 out2 mid1 mid2 vdd
vdiode vdd    ref    dc 0.6
vrepl  rep    cg     dc 0.4
ffold1 vdd    mid1   vdiode 4
ffold2 vdd    mid2   vdiode 4
vcasc1 mid1   out1   dc 0.3
vcasc2 mid2   out2   dc 0.3
.ends mirror_p_x
