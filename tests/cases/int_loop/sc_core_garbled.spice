* garbled sc_core: C2 without its value
.subckt sc_core vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb
c2     vg     vo
.ends sc_core
