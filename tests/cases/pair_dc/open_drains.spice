* broken pair: both drains left off their ports
.subckt pair inp inn drain_a drain_b tail vss
xa0    open_a  inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xa1    open_a  inp    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb0    open_b  inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
xb1    open_b  inn    tail vss sg13_lv_nmos w=3.53u l=4u ng=1
.ends pair
