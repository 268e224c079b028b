* ideal sc_core: 1 pF C1 and C2, switches of 10 kohm when their phase is above 0.6 V and 1 Tohm below
.subckt sc_core vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb
* The sw element of ngspice is open in every AC analysis, so each switch is a
* conductance switched by its phase.
bs1    vin    c1b    i = v(vin, c1b) * (v(p1, vss) > 0.6 ? 100u : 1p)
bs2    vcm    c1b    i = v(vcm, c1b) * (v(p2, vss) > 0.6 ? 100u : 1p)
bs3    vcm    c1t    i = v(vcm, c1t) * (v(p1, vss) > 0.6 ? 100u : 1p)
bs4    c1t    vg     i = v(c1t, vg)  * (v(p2, vss) > 0.6 ? 100u : 1p)
breset vo     vg     i = v(vo, vg)   * (v(rst, vss) > 0.6 ? 100u : 1p)
c1     c1t    c1b    1p
c2     vg     vo     1p
.ends sc_core
