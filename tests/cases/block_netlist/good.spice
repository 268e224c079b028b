* small sized netlist of two roles, for the block reader
.subckt small vdd vss inp out

* gonlay: role pair kind nmos w 3.53 l 4 ng 2 units a:1 b:1 order AB
xpair_a_0 out inp tail vss sg13_lv_nmos w=3.53u l=4u ng=2
xpair_b_0 vdd inp tail vss sg13_lv_nmos w=3.53u l=4u ng=2

* gonlay: role bias kind nmos w 1.53 l 10 ng 1 units reference:1 tail:2 order TRT
xbias_reference_0 vss vss vss vss sg13_lv_nmos w=1.53u l=10u ng=1
xbias_tail_0 tail vss vss vss sg13_lv_nmos w=1.53u l=10u ng=1
xbias_tail_1 tail vss vss vss sg13_lv_nmos w=1.53u l=10u ng=1
.ends small
