# ----------------------------------------------------------------------------
# core_ports.yaml  sc_core summaries and drawn pins that the integrator refuses
# ----------------------------------------------------------------------------
# Each case edits the port edges of build/block/sc_core.json (summary) or the
# labelled pins read from build/block/sc_core.gds (pins) before the
# integrator's port check sees them.
- name:     vg_on_the_left_edge
  file:     summary
  set:      [vg, edge]
  value:    left
  message:  sc_core has no vg port on its right edge
- name:     vg_missing_from_the_summary
  file:     summary
  delete:   [vg]
  message:  sc_core has no vg port on its right edge
- name:     vo_missing_from_the_summary
  file:     summary
  delete:   [vo]
  message:  sc_core has no vo port on its right edge
- name:     vg_pin_not_drawn
  file:     pins
  delete:   [vg]
  message:  sc_core's drawn block has no Metal3 pin vg on its right edge
- name:     vg_pin_short_of_the_edge
  file:     pins
  move:     [vg, -600]
  message:  sc_core's pin vg does not reach its right edge
- name:     vin_pin_short_of_the_edge
  file:     pins
  move:     [vin, 600]
  message:  sc_core's pin vin does not reach its left edge
