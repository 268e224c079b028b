# ----------------------------------------------------------------------------
# switch_bad_input.yaml  switch choices of the design file that must be refused
# ----------------------------------------------------------------------------
# Each case writes its value at the dotted path of a copy of
# designs/integrator.yaml (or removes the key when remove is true). gonlay
# size must exit non-zero, print the message fragment and write nothing.
- name:     width_below_kit_minimum
  path:     switches.fixed
  value:    {s1: {wn_um: 0.1, wp_um: 0.36, l_um: 0.13}}
  message:  "under the kit's minimum width of 0.15 um"

- name:     dummy_below_kit_minimum
  path:     switches.fixed
  value:    {s3: {wn_um: 0.26, wp_um: 0, l_um: 0.13}}
  message:  "leaves its half-width dummies under the kit's minimum width"

- name:     zero_length
  path:     switches.fixed
  value:    {s4: {wn_um: 0.8, wp_um: 0, l_um: 0}}
  message:  "switches.fixed.s4: the length 0.0 um must be positive"

- name:     negative_length
  path:     switches.fixed
  value:    {reset: {wn_um: 0.8, wp_um: 0, l_um: -0.13}}
  message:  "switches.fixed.reset: the length -0.13 um must be positive"

- name:     length_below_kit_minimum
  path:     switches.input.length_um
  value:    0.1
  message:  "under the kit's minimum of 0.13 um"

- name:     unknown_position
  path:     switches.fixed
  value:    {s5: {wn_um: 1.0, wp_um: 3.5, l_um: 0.13}}
  message:  "names a position 's5' that the integrator does not have"

- name:     width_off_grid
  path:     switches.fixed
  value:    {s2: {wn_um: 1.01, wp_um: 3.5, l_um: 0.13}}
  message:  "is no multiple of 0.02 um"

- name:     vg_widths_below_kit_minimum
  path:     switches.vg.widths_um
  value:    [0.2, 0.8]
  message:  "switches.vg.widths_um holds 0.2 um"

- name:     missing_switches
  path:     switches
  remove:   true
  message:  "has no switches section"

- name:     allotment_over_delta
  path:     delta_allotment_mv.leakage
  value:    0.42
  message:  "adds up to 0.65 mV, more than the 0.6472 mV that the OTA's gain at ss -40C 1.08V leaves"

- name:     allotment_missing_share
  path:     delta_allotment_mv.charge
  remove:   true
  message:  "delta_allotment_mv has no share charge"

- name:     allotment_negative
  path:     delta_allotment_mv.ota
  value:    -0.1
  message:  "delta_allotment_mv.ota must be positive"
