# ----------------------------------------------------------------------------
# capcc_bad_input.yaml  gonlay prim capcc inputs that must be refused
# ----------------------------------------------------------------------------
# Each case must exit non-zero, print the message fragment and write nothing.
- name:     zero_part
  args:     [--ratio, "0:1", --dummy-ring]
  message:  has a zero part

- name:     dash_separator
  args:     [--ratio, "1-1", --dummy-ring]
  message:  must be two whole numbers

- name:     both_counts_odd
  args:     [--ratio, "1:1", --units, "3", --dummy-ring]
  message:  are both odd

- name:     one_to_three_single_unit
  args:     [--ratio, "1:3", --units, "1"]
  message:  are both odd

- name:     second_count_not_whole
  args:     [--ratio, "3:2", --units, "4"]
  message:  no whole unit count

- name:     unknown_kit
  args:     [--ratio, "1:1", --dummy-ring]
  env:      {PDK_ROOT: nokit}
  message:  kit ihp-sg13g2 not found

- name:     kit_root_unset
  args:     [--ratio, "1:1", --dummy-ring]
  env:      {PDK_ROOT: ""}
  message:  PDK_ROOT is not set
