# ----------------------------------------------------------------------------
# bad_input.yaml  gonlay block sc_core inputs that must be refused
# ----------------------------------------------------------------------------
# Each case edits a copy of make's build/size/integrator.json (sizing) or of
# designs/integrator.yaml (design), deleting a key or setting one. The run must
# exit non-zero, print the message fragment and write nothing.

# ---- switches
- name:     no_switches_section
  file:     sizing
  delete:   [switches]
  message:  has no key switches;

- name:     position_missing
  file:     sizing
  delete:   [switches, positions, s4]
  message:  has no key switches.positions.s4

- name:     device_position_missing
  file:     sizing
  delete:   [devices, switches, reset]
  message:  has no key devices.switches.reset

- name:     position_on_other_phase
  file:     sizing
  set:      [switches, positions, s4, phase]
  value:    p1
  message:  switches.positions.s4 joins c1_top and vg on p1, not c1_top and vg on p2

- name:     switch_without_dummies
  file:     sizing
  delete:   [devices, switches, s3, dummies]
  message:  gives no two half-width dummies

# ---- capacitors
- name:     ratio_not_whole_units
  file:     sizing
  set:      [inputs, ci]
  value:    1.1e-12
  message:  needs 4.4 units of C2 beside C1's 4; the array draws whole units only

# The design gives both counts, so both are set odd here.
- name:     ratio_both_counts_odd
  file:     design
  set:      [capacitors, c1_units]
  value:    3
  and_set:  [capacitors, c2_units]
  and_value: 3
  message:  are both odd

- name:     c2_units_not_whole
  file:     design
  set:      [capacitors, c2_units]
  value:    4.5
  message:  capacitors.c2_units must be a whole number

- name:     c2_units_missing
  file:     design
  delete:   [capacitors, c2_units]
  message:  capacitors.c2_units

- name:     cs_not_the_designs_c1
  file:     sizing
  set:      [inputs, cs]
  value:    2.0e-12
  message:  differs from the design's c1_f

# ---- files
- name:     missing_sizing_file
  file:     sizing
  missing:  true
  message:  not found; run `gonlay size integrator` first
