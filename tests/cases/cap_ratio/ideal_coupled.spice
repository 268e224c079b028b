* ideal 1:1 cap_cc with 5 fF coupling from c1_top to c1_bottom
.subckt cap_cc c1_top c1_bottom c2_top c2_bottom vss
c1      c1_top c1_bottom 1p
c2      c2_top c2_bottom 1p
ccouple c1_top c1_bottom 5f
.ends cap_cc
