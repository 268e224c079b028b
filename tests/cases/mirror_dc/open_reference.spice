* broken mirror: reference cascode drain left off ref
.subckt mirror ref out1 mid1 vss
xrc0   open   ref    gate   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xrc1   open   ref    gate   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xr0    gate   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xr1    gate   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xoc0   out1   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc1   out1   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc2   out1   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc3   out1   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xo0    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo1    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo2    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo3    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
.ends mirror
