* ideal pair: 2.25 nA drawn from each drain to vss
.subckt pair inp inn drain_a drain_b tail vss
ileaka drain_a vss   dc 2.25n
ileakb drain_b vss   dc 2.25n
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
