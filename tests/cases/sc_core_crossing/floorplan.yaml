# ----------------------------------------------------------------------------
# floorplan.yaml  sc_core with vg run among the phase lines
# ----------------------------------------------------------------------------
# vg takes the phase channel's inner track, so every phase drop of s4 and
# reset crosses it, and its own drops pass the switches' clock tracks.
signal_tracks:  [vss, vdd, vin, vcm, c1_bottom, vo, vss_shield, c1_top]
phase_tracks:   [vg, p1, p1b, p2, p2b, rst, rstb]
left:           [s1, s2]
right:          [s3, s3r, s4, reset]
