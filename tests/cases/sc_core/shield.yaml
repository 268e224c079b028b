# ----------------------------------------------------------------------------
# shield.yaml  phase crossings with and without a vss shield
# ----------------------------------------------------------------------------
# Shapes are [net, layer, x0, y0, x1, y1] in nm. A p1 track on Metal3 crosses
# vg on Metal5 over the square (0, 0)-(1000, 1000). found lists each crossing
# that must be reported with its shield layer, or null when unshielded.
- name:     shield_covers
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 0, -5000, 1000, 5000],
             [vss, Metal4, -200, -200, 1200, 1200]]
  found:    [Metal4]

- name:     shield_short_by_10_nm
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 0, -5000, 1000, 5000],
             [vss, Metal4, 10, -200, 1200, 1200]]
  found:    [null]

- name:     shield_on_other_net
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 0, -5000, 1000, 5000],
             [vdd, Metal4, -200, -200, 1200, 1200]]
  found:    [null]

- name:     shield_above_both
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 0, -5000, 1000, 5000],
             [vss, TopMetal1, -200, -200, 1200, 1200]]
  found:    [null]

- name:     adjacent_layers_phase_above
  shapes:   [[p1b, Metal4, 0, -5000, 1000, 5000], [c1_top, Metal3, -5000, 0, 5000, 1000]]
  found:    [null]

- name:     parallel_10_nm_apart
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, -5000, 1010, 5000, 2000]]
  found:    []

- name:     overlap_of_10_nm
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 4990, -5000, 6000, 5000]]
  found:    [null]

- name:     touching_edge_only
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vg, Metal5, 5000, -5000, 6000, 5000]]
  found:    []

- name:     unwatched_net
  shapes:   [[p1, Metal3, -5000, 0, 5000, 1000], [vin, Metal5, 0, -5000, 1000, 5000]]
  found:    []
