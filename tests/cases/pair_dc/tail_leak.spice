* ideal pair: 4.5 nA fed from vss into tail
.subckt pair inp inn drain_a drain_b tail vss
ileak  vss    tail   dc 4.5n
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
