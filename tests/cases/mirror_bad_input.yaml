# ----------------------------------------------------------------------------
# mirror_bad_input.yaml  gonlay prim mirror inputs that must be refused
# ----------------------------------------------------------------------------
# Each case must exit non-zero, print the message fragment and write nothing.
# The sizing file is tests/cases/mirror/sizing.json unless the case names one.
- name:     zero_part
  args:     [--ratio, "0:2"]
  message:  has a zero part

- name:     missing_output
  args:     [--ratio, "1:"]
  message:  must be whole numbers joined by colons

- name:     fractional_part
  args:     [--ratio, "1:2.5"]
  message:  must be whole numbers joined by colons

- name:     lone_reference
  args:     [--ratio, "2"]
  message:  must be whole numbers joined by colons

- name:     negative_dummies
  args:     [--ratio, "1:2", --dummies, "-1"]
  message:  --dummies must be 0 or more, not -1

- name:     unknown_type
  args:     [--type, cmos]
  message:  "invalid choice: 'cmos'"

- name:     no_common_centroid
  args:     [--ratio, "1:3", --units, "1"]
  message:  hold more than one odd count, so no common centroid

- name:     reference_not_multiple
  args:     [--ratio, "4:1"]
  message:  6 reference units are no multiple of the ratio's first part 4

- name:     cascode_ratio_parts
  args:     [--ratio, "1:2", --cascode, --cascode-ratio, "1:1:1"]
  message:  has 3 parts, the ratio '1:2' 2

- name:     cascode_option_alone
  args:     [--ratio, "1:2", --replica, "1"]
  message:  cascode options need --cascode

- name:     replica_on_stacked
  args:     [--ratio, "1:2", --cascode, --replica, "1"]
  message:  a replica needs the cascode gate on a port

- name:     unknown_gate
  args:     [--ratio, "1:2", --cascode, --cascode-gate, diode]
  message:  "cascode gate 'diode' is unknown"

- name:     off_grid_width
  args:     [--ratio, "1:2", --w, "1.532"]
  message:  must be a multiple of 5 nm

- name:     narrow_finger
  args:     [--ratio, "1:2", --w, "0.2"]
  message:  below the 260 nm that the row's routing needs

- name:     zero_length
  args:     [--ratio, "1:2", --l, "0"]
  message:  gate length must be positive

- name:     wrong_role_kind
  args:     [--type, pmos, --role, bias]
  message:  devices.bias.kind is nmos, not pmos

- name:     missing_sizing
  args:     [--ratio, "1:2"]
  sizing:   tests/cases/mirror/no_such_sizing.json
  message:  run `gonlay size integrator` first

- name:     sizing_without_gate_style
  args:     [--ratio, "1:2", --cascode]
  sizing:   tests/cases/mirror/sizing_no_gate.json
  message:  has no key cascode_gates_v.bias_cascode.gate

- name:     sizing_without_cascode_width
  args:     [--type, pmos, --cascode]
  sizing:   tests/cases/mirror/sizing_no_cascode_width.json
  message:  has no key devices.fold_cascode.w_um

- name:     unknown_kit
  args:     [--ratio, "1:2"]
  env:      {PDK_ROOT: nokit}
  message:  kit ihp-sg13g2 not found

- name:     rows_zero
  args:     [--cascode, --rows, "0"]
  message:  --rows must be 1 or more, not 0

- name:     rows_garbled
  args:     [--cascode, --rows, three]
  message:  "invalid int value: 'three'"

- name:     bias_in_two_rows
  args:     [--cascode, --rows, "2"]
  message:  21 units don't fold into 2 rows of equal length

- name:     bias_in_four_rows
  args:     [--cascode, --rows, "4"]
  message:  21 units don't fold into 4 rows of equal length

- name:     bias_in_more_rows_than_units
  args:     [--cascode, --rows, "22"]
  message:  21 units don't fold into 22 rows of equal length

- name:     one_unit_in_even_rows
  args:     [--ratio, "4:1:1", --units, "4", --rows, "2"]
  message:  odd unit counts (A 1, B 1) need the centre row of an odd number of rows, and 2 rows have none

- name:     two_odd_counts_in_odd_rows
  args:     [--ratio, "1:1:1", --units, "3", --rows, "3"]
  message:  hold more than one odd count, so no common centroid

- name:     cascode_row_does_not_fold
  args:     [--type, pmos, --cascode, --rows, "3"]
  message:  "cascode row can't be folded: 7 units don't fold into 3 rows"
