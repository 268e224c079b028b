* ideal pair: gate b at 0.55 V + 1.8 (inn - 0.55 V)
.subckt pair inp inn drain_a drain_b tail vss
vref   ref    vss    dc 0.55
escale gate_b ref    inn    ref    1.8
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b gate_b tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b gate_b tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
