* ideal pair drawn under the name pair_x
.subckt pair_x inp inn drain_a drain_b tail vss
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair_x
