* ideal cap_cc with C1 = 1.003 pF above C2 = 1 pF
.subckt cap_cc c1_top c1_bottom c2_top c2_bottom vss
c1 c1_top c1_bottom 1.003p
c2 c2_top c2_bottom 1p
.ends cap_cc
