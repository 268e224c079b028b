# ----------------------------------------------------------------------------
# block_netlist_bad.yaml  sized netlists that the block reader refuses
# ----------------------------------------------------------------------------
# Each case edits tests/cases/block_netlist/good.spice: the line holding `find`
# is replaced by `put` (an empty put drops it), and the reader must refuse the
# result with the message fragment.
- name:     device_without_role
  find:     "* gonlay: role pair"
  put:      ""
  message:  device xpair_a_0 has no role line above it

- name:     unit_count_differs
  find:     "xbias_tail_1 "
  put:      ""
  message:  role bias lists tail:2 but has 1 instances of it

- name:     instance_with_m
  find:     "xbias_reference_0 "
  put:      "xbias_reference_0 vss vss vss vss sg13_lv_nmos w=1.53u l=10u ng=1 m=2"
  message:  instance xbias_reference_0 has m=

- name:     unknown_model
  find:     "xbias_reference_0 "
  put:      "xbias_reference_0 vss vss vss vss sg13_hv_nmos w=1.53u l=10u ng=1"
  message:  "uses model 'sg13_hv_nmos'"

- name:     model_of_other_kind
  find:     "xbias_reference_0 "
  put:      "xbias_reference_0 vss vss vss vss sg13_lv_pmos w=1.53u l=10u ng=1"
  message:  instance xbias_reference_0 is pmos, its role bias nmos

- name:     size_differs_from_role
  find:     "xbias_tail_0 "
  put:      "xbias_tail_0 tail vss vss vss sg13_lv_nmos w=1.5u l=10u ng=1"
  message:  its role line w 1.53 l 10 ng 1

- name:     unit_not_in_role
  find:     "xbias_tail_1 "
  put:      "xbias_tall_1 tail vss vss vss sg13_lv_nmos w=1.53u l=10u ng=1"
  message:  names no unit of role bias

- name:     role_line_without_order
  find:     "* gonlay: role bias"
  put:      "* gonlay: role bias kind nmos w 1.53 l 10 ng 1 units reference:1 tail:2"
  message:  role line of bias lacks order

- name:     role_line_garbled_units
  find:     "* gonlay: role bias"
  put:      "* gonlay: role bias kind nmos w 1.53 l 10 ng 1 units reference=1 tail:2 order TRT"
  message:  "unit entry 'reference=1'"

- name:     role_given_twice
  find:     "* gonlay: role bias"
  put:      "* gonlay: role pair kind nmos w 1.53 l 10 ng 1 units reference:1 tail:2 order TRT"
  message:  role pair is given twice

- name:     order_of_other_length
  find:     "* gonlay: role bias"
  put:      "* gonlay: role bias kind nmos w 1.53 l 10 ng 1 units reference:1 tail:2 order TRTT"
  message:  has order TRTT of 4 units, not 3

- name:     no_ends
  find:     ".ends small"
  put:      ""
  message:  has no .ends

- name:     resistor_in_subcircuit
  find:     "xbias_tail_1 "
  put:      "rload tail vss 1k"
  message:  rload is no subcircuit instance of a kit device
