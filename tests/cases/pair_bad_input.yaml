# ----------------------------------------------------------------------------
# pair_bad_input.yaml  gonlay prim pair inputs that must be refused
# ----------------------------------------------------------------------------
# Each case must exit non-zero, print the message fragment and write nothing.
# The sizing file is tests/cases/pair/sizing.json unless the case names one.
- name:     unknown_letter
  args:     [--interdigitate, ABCA]
  message:  has unknown letters C

- name:     unequal_pattern
  args:     [--interdigitate, ABB]
  message:  so its centroids differ

- name:     odd_units_abba
  args:     [--interdigitate, ABBA, --units, "3"]
  message:  "3 units per device can't be drawn as ABBA"

- name:     abab_two_units
  args:     [--interdigitate, ABAB]
  message:  the two must coincide

- name:     zero_units
  args:     [--units, "0"]
  message:  "0 units per device"

- name:     unknown_guard
  args:     [--guard, ring]
  message:  "guard kind 'ring' is unknown"

- name:     nmos_in_ntap
  args:     [--guard, ntap]
  message:  an NMOS pair needs a ptap ring

- name:     missing_sizing
  args:     [--interdigitate, ABBA]
  sizing:   tests/cases/pair/no_such_sizing.json
  message:  run `gonlay size integrator` first

- name:     sizing_without_width
  args:     [--interdigitate, ABBA]
  sizing:   tests/cases/pair/sizing_no_width.json
  message:  has no key devices.pair.w_um

- name:     sizing_not_json
  args:     [--interdigitate, ABBA]
  sizing:   tests/cases/pair/sizing_garbled.json
  message:  is not JSON

- name:     width_off_grid
  args:     [--w, "3.535"]
  message:  must be a multiple of 10 nm

- name:     negative_length
  args:     [--l, "-4"]
  message:  device size must be positive

- name:     unknown_kit
  args:     [--interdigitate, ABBA]
  env:      {PDK_ROOT: nokit}
  message:  kit ihp-sg13g2 not found

- name:     length_off_grid
  args:     [--l, "4.003"]
  message:  gate length of 4.003 um must be a multiple of 5 nm
