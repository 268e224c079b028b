* broken mirror_p: replica left off cg
.subckt mirror_p ref cg rep out1 out2 mid1 mid2 vdd
xr0    top    ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xrc0   ref    cg     top    vdd    sg13_lv_pmos w=4.23u l=4u ng=1
xf1_0  mid1   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf1_1  mid1   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf1_2  mid1   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf1_3  mid1   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf2_0  mid2   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf2_1  mid2   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf2_2  mid2   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xf2_3  mid2   ref    vdd    vdd    sg13_lv_pmos w=0.85u l=4u ng=1
xc1_0  out1   cg     mid1   vdd    sg13_lv_pmos w=4.23u l=4u ng=1
xc2_0  out2   cg     mid2   vdd    sg13_lv_pmos w=4.23u l=4u ng=1
xrep   open   open   rep    vdd    sg13_lv_pmos w=4.23u l=4u ng=1
.ends mirror_p
