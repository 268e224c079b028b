* ideal pair: two units on side a, four on side b
.subckt pair inp inn drain_a drain_b tail vss
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb2    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb3    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
