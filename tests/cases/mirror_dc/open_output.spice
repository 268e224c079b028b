* broken mirror: output cascode drains left off out1
.subckt mirror ref out1 mid1 vss
xrc0   ref    ref    gate   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xrc1   ref    ref    gate   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xr0    gate   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xr1    gate   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xoc0   open   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc1   open   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc2   open   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xoc3   open   ref    mid1   vss    sg13_lv_nmos w=0.35u l=1u ng=1
xo0    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo1    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo2    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
xo3    mid1   gate   vss    vss    sg13_lv_nmos w=0.71u l=2u ng=1
.ends mirror
