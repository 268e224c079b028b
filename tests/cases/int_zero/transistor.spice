* transistor switches: tgate of 1 um NMOS and 3.5 um PMOS, tgate_vg of 0.6 um NMOS, L = 0.13 um, half-width opposite-phase dummies on each side
.subckt tgate a b clk clkb vdd vss
xn     a      clk    b      vss    sg13_lv_nmos w=1u    l=0.13u ng=1
xp     a      clkb   b      vdd    sg13_lv_pmos w=3.5u  l=0.13u ng=1
xna    a      clkb   a      vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnb    b      clkb   b      vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpa    a      clk    a      vdd    sg13_lv_pmos w=1.75u l=0.13u ng=1
xpb    b      clk    b      vdd    sg13_lv_pmos w=1.75u l=0.13u ng=1
.ends tgate

.subckt tgate_vg a b clk clkb vdd vss
xn     a      clk    b      vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1
xna    a      clkb   a      vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1
xnb    b      clkb   b      vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends tgate_vg
