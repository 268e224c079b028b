* ideal cap_cc with C1 = 1.003 pF, C2 = 1 pF and plate strays to vss
.subckt cap_cc c1_top c1_bottom c2_top c2_bottom vss
c1      c1_top    c1_bottom 1.003p
c2      c2_top    c2_bottom 1p
cstray1 c1_top    vss       0.2p
cstray2 c1_bottom vss       0.3p
cstray3 c2_top    vss       0.2p
cstray4 c2_bottom vss       0.3p
.ends cap_cc
