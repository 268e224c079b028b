* the vg-side gate as committed before DR-24: NMOS 0.74/0.13 um, half-width dummies
.subckt tgate_vg a b clk clkb vdd vss
xn a clk b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xn_dummy_a a clkb a vss sg13_lv_nmos w=0.37u l=0.13u ng=1
xn_dummy_b b clkb b vss sg13_lv_nmos w=0.37u l=0.13u ng=1
.ends tgate_vg
