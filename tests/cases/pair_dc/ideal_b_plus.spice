* ideal pair: +1.00 mV in series with gate b
.subckt pair inp inn drain_a drain_b tail vss
voff   gate_b inn    dc 1m
xa0    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b gate_b tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b gate_b tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
