* stand-in sc_core of the sized switches and the capacitor array, top plates towards vg
.subckt sc_core vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb
xs1    vin c1b p1  p1b  vdd vss tgate
xs2    vcm c1b p2  p2b  vdd vss tgate
xs3    vcm c1t p1  p1b  vdd vss tgate_vg
xs4    c1t vg  p2  p2b  vdd vss tgate_vg
xreset vo  vg  rst rstb vdd vss tgate_vg
xcap   c1t c1b vg  vo   vss cap_cc
.ends sc_core
