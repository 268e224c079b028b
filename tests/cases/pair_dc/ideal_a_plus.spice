* ideal pair: +1.00 mV in series with gate a
.subckt pair inp inn drain_a drain_b tail vss
voff   gate_a inp    dc 1m
xa0    drain_a gate_a tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    drain_a gate_a tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    drain_b inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
